.. ----------------------------------------------------------------------------
.. datasheet.rst
.. FESGA gauge readout datasheet
.. ----------------------------------------------------------------------------

=====================================
FESGA resonant gauge readout, SKY130
=====================================

1 Design
========

FESGA converts the resistance modulation of a 4 kOhm polysilicon gauge on a
beam driven at its 8.6 kHz resonance into a signed 16-bit count. A two-stage
Miller op-amp and an NMOS follower hold 0.4 V across the gauge through Kelvin
pins, so the gauge current is vref_g / R_g. A wide-swing cascoded
pfet_01v8_lvt mirror copies half of that current into each of two MIM
capacitors of two 25.6 um units each. While one capacitor charges, its partner is held at vss. When the
charging capacitor reaches vth, its comparator sets a NAND latch, which
releases the partner and discharges the first. Each half period is

    T/2 = C * vth * R_g / (k * vref_g) + t_d

with k = 1/2 and t_d the comparator, latch and switch delay. The comparator
tails are biased from the gauge current, so t_d grows with R_g and the slope
of frequency against gauge stays close to one. The comparator loads are
nfet_01v8_lvt devices, which have far less flicker noise than the standard
devices at the same size.

The oscillator clocks fesga_ctrl. The controller synchronises the actuation
clock act_clk through two flops, derives vf at the resonance and up_down a
quarter period later, and acts on act_clk edges only once its synchroniser
has been filled since reset, so the phase of vf does not depend on the level
of act_clk at reset release. It counts every rising oscillator edge up or
down. Each half is counted twice, once in an up-down window and once in the down-up
window that straddles the next period, with weights 1, -2, 2, ..., -2, 1, so a
linear drift of the frequency cancels. The result is half the weighted sum.

At each change of direction the interpolator fesga_tdc measures the time from
the raw falling act_clk edge to the oscillator edge at which the first
synchroniser flop captured it. A mirror leg of 0.3 I_g charges one of three
capacitor arrays for that time, and the array then converts its own voltage in
eight SAR steps against vss with its own comparator. The channels rotate over
successive boundaries, so each meets both signs of the weight change equally
often, and a conversion may run past the next boundary. At each window start
every channel converts a zero-length and a one-period ramp, and the difference
calibrates its gain. The controller adds the interpolated phase times the
boundary's change of weight to the count.

2 Pins
======

fesga_osc has the following pins.

=========  =========  ==================================================
Pin        Direction  Description
=========  =========  ==================================================
vdd        supply     1.62 to 1.98 V
vss        ground     also the gauge return
en         input      1 runs the oscillator, 0 powers every branch down
vref_g     input      0.4 V gauge reference, high impedance
vth        input      0.4 V comparator threshold, high impedance
g_force    output     follower source, drives the gauge top
g_sense    input      Kelvin sense of the gauge top
osc_out    output     full-swing oscillator output, clocks fesga_ctrl
act_clk    input      actuation clock, starts the interpolator ramps
tdc_*      both       interpolator lines to and from fesga_ctrl
=========  =========  ==================================================

fesga_ctrl has the following pins. act_clk and enable are asynchronous to clk.

==============  =========  ==================================================
Pin             Direction  Description
==============  =========  ==================================================
clk             input      osc_out
rst_n           input      asynchronous assert, synchronised release
act_clk         input      actuation clock at twice the resonance
enable          input      measurement window
tdc_dec[2:0]    input      comparator decision of each interpolator channel
tdc_sync        output     first synchroniser flop, stops the ramp
tdc_meas        output     boundary ramps enabled
tdc_cal         output     one-clock calibration ramp
tdc_arm[2:0]    output     channel that takes the next ramp
tdc_clr[2:0]    output     discharge of each channel
tdc_dac[23:0]   output     SAR bits, eight for each channel
vf              output     actuation drive at the resonance
up_down         output     vf delayed by a quarter period, 1 counts up
result[15:0]    output     signed count, rounded and saturating
valid           output     one clock pulse at each latch
done            output     the window has closed and result is final
overflow        output     result saturated, or no act_clk edge for 4096 clocks
osc_dead        output     act_clk-clocked flag, no clk edge for two act_clk periods
==============  =========  ==================================================

3 Operating conditions
======================

The design is simulated at the following corners. The gauge is a bench model
whose resistance is exact at every temperature, with 2 pF at its top and
20 Ohm in each Kelvin lead.

=============  =======  ======  ===========  ===========
Corner         Process  Supply  Temperature  Res and cap
=============  =======  ======  ===========  ===========
tt             tt       1.80 V  27 C         typical
ss_cold        ss       1.62 V  -40 C        high
ss_hot         ss       1.62 V  125 C        high
ss_hot_rclow   ss       1.62 V  125 C        low
ff_cold        ff       1.98 V  -40 C        low
=============  =======  ======  ===========  ===========

The references vref_g and vth are high-impedance inputs, but their noise
at the 8.6 kHz resonance enters the count directly, because the frequency
follows vref_g / vth. The IP needs the following of each reference.

===========================  =================  =====================================
Parameter                    Value              Note
===========================  =================  =====================================
Voltage                      0.4 V
Source resistance            at most 1 kOhm     every bench feeds both through 1 kOhm
Noise density at 8.6 kHz     at most 4 nV/rtHz  about 0.13 counts rms in 1 s each
===========================  =================  =====================================

4.07 nV/rtHz is the thermal noise of the 1 kOhm source itself. The noise
bench gives 4.1 and 3.8 nV/rtHz for the vref_g and vth sources at tt
(schematic, .noise estimate). Noise common to both references cancels to
first order, so a divider from one reference is preferred to two sources.

4 Results
=========

Every figure below is from the schematic with estimated wire loads, made by
``signoff run signoff/fesga.toml`` on the commit named in the README. The core
is not drawn, so no figure is extracted yet. Rows of the specification that
rest on the model stand in signoff/pending.

The following table gives the rows at each corner from that run.

=====================  =======  =======  =======  ============  =======
Row                    tt       ss_cold  ss_hot   ss_hot_rclow  ff_cold
=====================  =======  =======  =======  ============  =======
freq_4k, MHz           19.68    17.84    17.75    21.92         22.14
slope                  0.983    0.980    0.986    0.981         0.980
vtoi_pm worst, deg     97.8     95.5     97.7     92.5          99.1
startup, ns            243      314      275      176           195
power, mW              1.085
system count           38       34       34       42            43
short_current, uA      154      150      133      179           176
short_osc, MHz         30.2     26.5     23.7     39.0          38.5
=====================  =======  =======  =======  ============  =======

The commit is 78a1f30, run by ``bash .ci/run`` on a clean clone. The mismatch
run of the freq bench (30 fixed seeds at tt) gives a frequency sigma of
1.18 % of the mean, against the 1.5 % stretch row.

The interpolator's own transfer is measured by the design bench
``signoff sim signoff/fesga.toml tdc --corner C``, which walks act_clk through
the oscillator period and fits the boundary codes against the phase taken
from the waveforms. Its figures are given in the following table.

=========================================  =======  =======  =======  ============  =======
Figure                                     tt       ss_cold  ss_hot   ss_hot_rclow  ff_cold
=========================================  =======  =======  =======  ============  =======
codes per oscillator period, channel 0     155.8    151.5    154.0    196.4         159.8
calibrated gain against fit, %             0.64     -0.71    0.48     0.52          -0.73
largest residual, codes                    0.56     0.61     0.93     0.99          0.91
channel offset spread, periods             0.0037   0.0045   0.0060   0.0022        0.0015
=========================================  =======  =======  =======  ============  =======

These come from the same CI run, in which the stretch row tdc_gain runs the
bench at every corner. The calibration is a single difference of two 8-bit
codes, so its resolution is one code in 150 to 197, and the gain misses the
0.7 % stretch limit at ss_cold and ff_cold.

Gauge faults
------------

The system bench was run by hand at tt with a failed gauge
(``signoff sim signoff/fesga.toml system --corner tt --at rgauge=...``). The
results are given in the following table.

==================  ==========================================================
Gauge               Result
==================  ==========================================================
open (1 GOhm)       osc_out never starts, osc_dead rises 3.25 us after reset
                    release, the controller stays in reset and nothing hangs
shorted (1 Ohm)     osc_out runs at 30.2 MHz, the window runs normally with 21
                    latched results of 0 counts and done
==================  ==========================================================

Crossing runs
-------------

Each block's shortest bench was run once outside CI (``make crossings``) at
fast transistors, 125 C and 1.62 V with low passives, and at slow transistors,
-40 C and 1.62 V with low passives. The freq and startup decks were also run
as plain ngspice at tt with high and low passives, because ``signoff sim``
cannot set res and cap apart from a locked corner. Every row held. The figures
are given in the following table.

====================================  ========  =======  =========  =========  ==========
Crossing                              freq_mhz  t_start  pm_deg     t_d        tdc gain
====================================  ========  =======  =========  =========  ==========
ff, 125 C, 1.62 V, passives low       21.89     211 ns   93.6       1.65 ns    -0.88 %
ss, -40 C, 1.62 V, passives low       22.15     188 ns   91.8       1.74 ns    -0.25 %
tt, 27 C, 1.80 V, passives high       17.74     282 ns   not run    not run    not run
tt, 27 C, 1.80 V, passives low        21.96     210 ns   not run    not run    not run
====================================  ========  =======  =========  =========  ==========

At ff, 125 C and 1.62 V the op-amp's loop gain at 100 Hz falls to 49 dB, and
g_sense sits 0.76 mV below vref_g, a gain error of 0.19 % that is common to
every period. The comparator noise there is 561 nV/rtHz (.noise estimate).
The tdc column comes from a 30-boundary version of the tdc bench.

5 Curves
========

The first figure shows the oscillator frequency and the latched result in the
system bench at tt (schematic, ``signoff sim signoff/fesga.toml system
--corner tt``). The gauge steps by -10 % in every up half and +10 % in every
down half.

.. image:: system_tt.png

The second figure shows the interpolator codes of the three channels against
the measured phase at tt (schematic, ``signoff sim signoff/fesga.toml tdc
--corner tt``).

.. image:: tdc_tt.png

Both are written by doc/plots.py from the runs of the CI run named in
section 4, which are the same decks at tt.

6 Layout
========

The core (mirror, capacitors, switches, comparators and latch) is not drawn
yet.

7 Not yet met
=============

signoff/pending is the list of what is not met or not built, with the reason
for each row, and CI prints it. The model and its three rows, the logic bench
under signoff and the controller's flow are not built. The core is not drawn,
so there is no extracted figure, no layout fault and no analog configuration
yet. The comparator's 8.6 kHz noise is far above its budget, the interpolator
gain calibration misses its own stretch row at two corners, and the residue of
the interpolator at an exact odd ratio waits for the model's offset run.
