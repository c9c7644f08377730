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
bench gives 4.1 and 3.7 nV/rtHz for the vref_g and vth sources at tt
(.noise estimate, run named in section 4). Noise common to both references cancels to
first order, so a divider from one reference is preferred to two sources.

4 Results
=========

Every figure below names its run. The sign-off run is ``bash .ci/run`` on a
clean clone of commit 5e100a0, which runs ``signoff run`` on
signoff/fesga.toml and signoff/fesga_core.toml on 8 cores.
In that run every bench simulates the core from its extracted layout
(Magic, capacitance only), and the bias, op-amp, V-to-I converter and
interpolator from their schematics. The run ended after 80.7 minutes with SIGNOFF PASS
for fesga_core and SIGNOFF OPEN for fesga. Its system run at ff_cold took
about 61 minutes. The first clean-clone run, of commit 923c68c, gave the
same figures at the other corners and ended in 64.5 minutes with SIGNOFF PASS
for fesga_core and SIGNOFF OPEN for fesga. The schematic
rows come from ``signoff sim signoff/fesga.toml freq slope startup comp
--schematic --samples 0`` at commit 3232d05, whose blocks are unchanged,
with no wiring load on the core. Rows of the specification that rest on
the model stand in signoff/pending.

The following table gives the rows at each corner, extracted (ext) from the
sign-off run and from the schematic (sch) where that was run.

=====================  =====  =======  =======  =======  ============  =======
Row                    Run    tt       ss_cold  ss_hot   ss_hot_rclow  ff_cold
=====================  =====  =======  =======  =======  ============  =======
freq_4k, MHz           ext    19.53    17.76    17.79    21.58         21.82
freq_4k, MHz           sch    21.53    19.51    19.25    23.82         24.34
slope                  ext    0.973    0.968    0.983    0.972         0.993
slope                  sch    0.980    0.984    1.009    0.996         0.971
startup, ns            ext    196      315      285      182           155
startup, ns            sch    186      306      317      214           104
vtoi_pm worst, deg     ext    97.9     95.7     97.9     92.5          99.0
power, mW              ext    1.108
system count           ext    37       33       34       41            42
short_current, uA      ext    152.7    146.3    130.6    175.4         176.8
short_osc, MHz         ext    29.5     25.6     23.2     37.4          37.8
core_delay, ns         ext    2.13     2.48     1.90     2.02          1.98
=====================  =====  =======  =======  =======  ============  =======

vtoi_pm is judged on the schematic op-amp, here with the extracted core as
its load. freq_4k, slope and startup are extracted rows of the specification, and the
schematic, which carries no wiring load once the core is drawn, runs about
10 % faster (24.34 MHz at ff_cold, outside 17 to 23 MHz). Magic also counts
about 56 fF of met4 over met3 inside each MIM unit, 4 % of the timing
capacitance, which the capm top plate probably shields in silicon. The
extracted window of 17.76 to 21.82 MHz keeps the silicon under 23 MHz if
that part is a double count. The mismatch run of the freq bench (30 fixed
seeds at tt, extracted) gives a frequency sigma of 1.32 % of the mean,
against the 1.5 % stretch row. core_delay is the comparator, latch and
switch delay t_d of the core alone (benches/core.sp, about 100 uA into the
mirror input at every corner).

Noise
-----

The noise bench (benches/noise.sp) runs .noise at 8.6 kHz on standalone
schematic blocks at their operating points and takes the ramp timing from a
transient of the whole oscillator on the extracted core. ngspice has no
periodic noise analysis, so every figure is an estimate. Each share is
given as the noise at vref_g that gives the same fractional frequency
noise.

==============================  =======  =======  =======  ============  =======
Share at 8.6 kHz, nV/rtHz       tt       ss_cold  ss_hot   ss_hot_rclow  ff_cold
==============================  =======  =======  =======  ============  =======
Comparators, both               50.5     39.7     58.2     57.0          45.4   
Op-amp, follower and bias       52.8     42.6     60.3     62.3          47.2   
Mirror input                    26.2     27.1     26.0     26.0          26.1   
Mirror timing legs              23.3     24.3     24.2     23.7          22.7   
vref_g source, 1 kOhm           4.1      3.6      4.7      4.7           3.6    
vth source, 1 kOhm              3.7      3.3      4.4      4.3           3.2    
Gauge, 4 kOhm                   8.2      7.2      9.4      9.4           7.2    
Sum                             81.6     69.2     91.8     92.2          74.5   
Sum, counts rms in 1 s          2.54     1.96     2.60     3.17          2.59   
White period jitter, ps rms     7.8      6.0      12.4     10.0          5.7    
==============================  =======  =======  =======  ============  =======

The budget is 20 nV/rtHz, 0.7 counts rms and 6 ps, so the noise misses it
by a factor of about four at every corner. Offset and noise are separate
figures: the offset row is the model's zero-field count, still to be built.

Interpolator
------------

The interpolator's own transfer is measured by the tdc bench, which walks
act_clk through the oscillator period and fits the boundary codes against
the phase taken from the waveforms. Its figures from the sign-off run are
given in the following table.

=========================================  =======  =======  =======  ============  =======
Figure                                     tt       ss_cold  ss_hot   ss_hot_rclow  ff_cold
=========================================  =======  =======  =======  ============  =======
codes per oscillator period, channel 0     157.5    153.6    154.2    199.5         162.7
zero code, channel 0                       14       15       14       13            14
calibrated gain against fit, %             -0.87    -0.42    0.53     0.92          -1.04
largest residual, codes                    0.73     0.61     1.06     0.99          0.76
channel offset spread, periods             0.0024   0.0014   0.0040   0.0048        0.0025
=========================================  =======  =======  =======  ============  =======

The fixed-seed mismatch run (``make tdc-mismatch``, ten samples at tt,
schematic core, commit 85078b8 of the interpolator, which is unchanged
since) gives the following per-channel figures.

======  ==================  ==================  ==================  ==============
Sample  Channel 0           Channel 1           Channel 2           Gain error, %
        zero, codes/period  zero, codes/period  zero, codes/period
======  ==================  ==================  ==================  ==============
none    14, 154.1           14, 153.8           14, 153.9           0.12
1       1, 152.3            0, 149.7            68, 152.8           -1.80
2       0, 150.2            19, 150.5           0, 125.1            -5.46
3       0, 131.6            25, 158.9           71, 158.4           -11.86
4       0, 131.3            0, 146.0            30, 155.2           -10.30
5       72, 155.7           0, 127.0            36, 157.4           4.75
6       0, 152.8            22, 154.4           0, 146.8            -5.75
7       23, 155.4           0, 155.6            0, 162.1            -13.01
8       0, 145.9            0, 139.1            3, 156.1            -10.89
9       0, 152.7            26, 154.0           48, 153.6           -1.78
10      2, 153.2            39, 153.0           54, 155.8           -0.53
======  ==================  ==================  ==================  ==============

In several samples a channel's zero-length conversion clips at code 0,
because the comparator's trip point spreads 40 to 60 mV under mismatch
against a 16-code pedestal, so the calibration is wrong by up to 13 %.
doc/notes/tdc_comparator_offset.rst gives the cause, and the item stands in
signoff/pending.

Gauge faults
------------

The system bench was run by hand at tt with a failed gauge on the first
cut, whose core was schematic
(``signoff sim signoff/fesga.toml system --corner tt --at rgauge=...``). It
was not run again on the extracted core. The results are given in the
following table.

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

Each block's shortest bench was run once outside CI at the crossing corners
of benches/crossings.toml (``make crossings``, extracted core, commit
3232d05). The corners are tt with high and with low passives, ss at
-40 C and 1.62 V with low passives, and ff at 125 C and 1.62 V with low
passives, the op-amp's largest bias. The figures are given in the following
table.

===============================  ========  =======  ========  =======  ===========
Crossing                         freq_mhz  t_start  pm_deg    t_d      tdc gain
===============================  ========  =======  ========  =======  ===========
tt, 27 C, 1.80 V, passives high  17.73     228 ns   100.4     2.25 ns  not run    
tt, 27 C, 1.80 V, passives low   21.60     121 ns   94.9      2.26 ns  not run    
ss, -40 C, 1.62 V, passives low  21.68     236 ns   91.7      2.46 ns  not run    
ff, 125 C, 1.62 V, passives low  22.31     212 ns   93.7      1.48 ns  not run    
===============================  ========  =======  ========  =======  ===========

pm_deg is the worst of 3.6, 4.0 and 4.4 kOhm, and t_d comes from the comp
bench with the core in its loop. Every row held at every crossing, and tt with high passives gives the lowest frequency. The tdc bench was not run at the crossings of this design, because its runs did not fit beside the sign-off run. On the first cut it gave -0.88 % at ff, 125 C, 1.62 V and -0.25 % at ss, -40 C, 1.62 V with low passives (schematic).

5 Curves
========

The first figure shows the oscillator frequency and the latched result in the
system bench at tt. The gauge steps by -10 % in every up half and +10 % in
every down half.

.. image:: system_tt.png

The second figure shows the interpolator codes of the three channels against
the measured phase at tt.

.. image:: tdc_tt.png

Both were written by doc/plots.py on the extracted core from the system and
tdc runs at tt of the clean-clone run of commit 5e100a0.

6 Layout
========

The core (mirror, timing capacitors, discharge switches, both comparators
and the latch) is drawn by layout/fesga_core.py, a klayout.db script that
writes build/gds/fesga_core.gds. Its area is 30365 um^2 (128.8 x 235.8 um),
and its extracted wiring capacitance is 1387 fF in all. The timing
capacitors are a 4 x 4 array of 25.6 um units with A and B on the diagonals
of the inner four and shorted dummies around them. Each discharge switch
sits beside its capacitor's exit. The mirror is one row of two-finger units
in centroid order with dummies at both ends, with the cascodes above in the
same order. Each comparator's input pair and loads are interdigitated ABBA
with end dummies, and side A and side B are placed alike about the latch.
Every group has its own guard ring, and all seven ports are labelled on met3
in the top cell.

signoff/fesga_core.toml signs the core off on its own: drc in KLayout and
Magic, lvs, pex and the row core_delay at the five corners. It ends with
SIGNOFF PASS in the sign-off run. The planted fault
tests/faults/layout_ramp_leg_via.patch leaves out one via2 of the ramp
leg's mirror drain, and lvs catches it in the same run.

.. image:: fesga_core_layout.png

The picture is written by doc/layout_plot.py from the GDS.

7 Not yet met
=============

signoff/pending is the list of what is not met or not built, with the reason
for each row, and CI prints it. The model and its three rows, the logic bench
under signoff and the controller's flow are not built, nor the model and
logic faults. The oscillator's noise at the resonance misses its budget by a
factor of about four, and the period jitter misses its 6 ps at four corners.
The interpolator's comparator offset under mismatch breaks the calibration,
the interpolator gain stretch row is missed where section 4 says, and the
residue of the interpolator at an exact odd ratio waits for the model's
offset run. The sign-off run takes about 81 minutes on 8 cores, over the 30
minutes aimed at, because of the system bench's long runs.
