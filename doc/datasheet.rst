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
capacitors of two 25.1 um units each. While one capacitor charges, its partner is held at vss. When the
charging capacitor reaches vth, its comparator sets a NAND latch, which
releases the partner and discharges the first. Each half period is

    T/2 = C * vth * R_g / (k * vref_g) + t_d

with k = 1/2 and t_d the comparator, latch and switch delay. The comparator
tails are biased from the gauge current, so t_d grows with R_g and the slope
of frequency against gauge stays close to one. The comparator loads are
nfet_01v8_lvt devices, which have far less flicker noise than the standard
devices at the same size. The mirror's input and legs are 16 um fingers 4 um
long, where their flicker noise falls below their channel noise.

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

fesga_ctrl keeps most of its registers behind seven latch-based clock
gates, each of which opens only on the cycles in which one of its
registers can change. The synchronisers, the four low bits of the edge
counter and of the watchdog, the chop count and the oscillator watch's echo,
24 flip-flops, see every oscillator edge, and the high counter bits are
clocked by the carries of the low ones. The interpolator's comparator
preamplifiers draw current only while tdc_pwr powers their channel. Every
channel is powered outside the counting state, and in it a channel is
powered from its arming, a whole half before its ramp, until the clear after
its conversion, so its pedestal and its ramp meet the preamplifier biased
as in the calibration.

The op-amp's first stage is chopped whole. A switch network gives its input
pair either (g_sense, vref_g) or the reverse, takes the load gates from the
drain on the g_sense side and the second-stage drive from the other drain,
so the offset and flicker noise of the pair and of the load change sign with
chop while the loop keeps its own. fesga_ctrl drives chop. At every boundary
chop starts at 0, toggles every M rising edges (CHOP_EDGES, 32 by default)
for P pairs and then holds 0 through the next boundary, so every half runs
the same pattern and ends in state 0. P is fixed at the window's first
boundary from the shorter of the two halves that end there,

    P = floor((N - floor(N / 32) - 4) / (2 M))

where N is the edges of that half, one thirty-second is the margin for drift
and the four edges cover the synchroniser, the interpolator's last period and
a spare. At 19.5 MHz a half holds 1135 edges and P = 17 (1088 edges). A slow
error n of a chopped stage then adds s(t) n to the frequency, and since s
repeats in every half, a constant n adds the same cycles to every half and
cancels in the weights. Noise at the resonance is moved to f0 / (2 M) +-
8.6 kHz, except for the unchopped tail of each half (about 4 to 8 %). chop is 0
through the interpolator's calibration and outside the window, and the
op-amp holds state 0 while en is low.

The first stage of each core comparator is chopped whole in the same way.
Its inputs swap, the load gates follow the drain on the ramp side, and each
drain has its own output device, of which a switch in its source picks the
one of the state, so the output keeps one edge polarity and no switch sits
in series with a gate on the delay path except the input switch. A
comparator's switches move only while its own capacitor is held discharged.
The core latches chop for each comparator (fesga_retime) while the NAND
latch holds that capacitor discharged, so comparator A takes a new state at
the rising osc_out edge after which the controller changes chop, and
comparator B half a period later. Every ramp therefore runs wholly in one
state, and the pattern in the count is the controller's.

2 Pins
======

fesga_osc has the following pins.

=========  =========  ==================================================
Pin        Direction  Description
=========  =========  ==================================================
vdd        supply     1.62 to 1.98 V
vss        ground     also the gauge return
en         input      1 runs the oscillator, 0 stops it and powers every branch down, 1.05 uA at tt (section 4, Power)
chop       input      chop state of the op-amp and both comparators, 0 while en is low
vref_g     input      0.4 V gauge reference, high impedance
vth        input      0.4 V comparator threshold, high impedance
g_force    output     follower source, drives the gauge top
g_sense    input      Kelvin sense of the gauge top
osc_out    output     full-swing oscillator output, clocks fesga_ctrl
act_clk    input      actuation clock, starts the interpolator ramps
tdc_*      both       interpolator lines to and from fesga_ctrl, tdc_pwr0 to tdc_pwr2 power the channels
=========  =========  ==================================================

fesga_ctrl has the following pins. act_clk and enable are asynchronous to clk.
Its parameter CHOP_EDGES sets M, and M = 0 holds chop at 0.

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
tdc_pwr[2:0]    output     comparator preamplifier power of each channel
vf              output     actuation drive at the resonance
up_down         output     vf delayed by a quarter period, 1 counts up
chop            output     chopper state for fesga_osc, 0 outside the pattern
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
clean clone of commit 369765b, which runs ``signoff run`` on
signoff/fesga.toml and signoff/fesga_core.toml on 8 cores. The clean-clone
run of commit 4913afd gave every figure equal.
In that run every bench simulates the core, with its chopped comparators,
from its extracted layout (Magic, capacitance only), and the bias, chopped
op-amp, V-to-I converter and interpolator from their schematics. The run
ended with SIGNOFF PASS for fesga_core and for fesga.
The model's figures come from the model, model_sine and system benches of
the sign-off run, which run their own blocks at each corner.

The following table gives the rows at each corner from the sign-off run.
The power row is judged at tt alone (Power, below).

=====================================  =========  =========  =========  ============  =========
Row                                    tt         ss_cold    ss_hot     ss_hot_rclow  ff_cold
=====================================  =========  =========  =========  ============  =========
freq_4k, MHz                           19.62      17.96      17.64      21.26         22.03
slope                                  0.961      0.961      0.974      0.960         0.956
startup, ns                            225        358        255        215           189
vtoi_pm worst, deg                     95.4       93.8       92.3       81.8          99.5
power (osc and ctrl), mW               1.455
system count                           36         33         32         38            40
system prediction                      38.0       35.0       34.0       41.0          43.0
model error, %                         5.6        6.1        6.2        7.9           7.5
count_sine                             2759       2525       2515       2986          3084
count_ramp                             0          0          1          1             1
short_current, uA                      154.9      149.4      132.6      177.6         179.3
short_osc, MHz                         29.8       26.3       23.2       36.7          38.4
core_delay, state 0/1, ns              2.46/2.48  2.73/2.75  2.66/2.68  2.73/2.75     2.14/2.16
mirror_headroom, mV                    132        111        125        125           133
=====================================  =========  =========  =========  ============  =========

vtoi_pm is judged on the schematic op-amp, here with the extracted core as
its load, in both chop states, and the row reads the worse (section 4,
Op-amp chopping). freq_4k and slope are the mean of both states, from
records that toggle chop once and measure each state over its own whole
periods. freq_4k, slope and startup are extracted rows of the
specification. The whole oscillator on the schematic core, which carries no
wiring load, was not run with the final core.
Magic also counts about 56 fF of met4 over met3 inside each MIM unit, 4 %
of the timing capacitance, which the capm top plate probably shields in
silicon. The extracted window of 17.64 to 22.03 MHz keeps the silicon
under 23 MHz if that part is a double count. The mismatch run of the freq
bench (30 fixed seeds at tt, extracted) gives a frequency sigma of 0.26 %
of the mean, against the 1.5 % stretch row, where the first core with
unchopped comparators gave 0.91 %, because each comparator's offset now
enters both states with opposite signs and the freq figure is their mean.
core_delay is the comparator, latch and switch delay t_d of the core alone
in the slower chop state (section 4, Comparator chopping), and
mirror_headroom the mirror input's saturation margin of the comp bench's
standalone mirror.

Power
-----

The power row is the supply power of the whole IP while it counts,
fesga_osc and fesga_ctrl together, at tt. The power bench (benches/power.sp
with benches/power_post.py) runs fesga_osc with the 4.000 kOhm gauge, both
references through 1 kOhm, en and chop through sky130_fd_sc_hd__buf_2 and
osc_out loaded by the controller's clkbuf_4 root and 50 fF. The interpolator
lines stand as between two boundaries of a counting window, with channel 0
armed and powered and no conversion running, and chop is held at 0. The
oscillator's power is the mean from vdd and both references over whole
periods from 0.4 to 0.8 us. flow/ctrl_power.py then takes the flow's own
synthesis, placement and clock tree of fesga_ctrl, runs the synthesised
netlist in Icarus through a counting window at the oscillator's frequency
(act_clk at 17.2 kHz, four periods after the first latched result) and
reads OpenROAD's power of the placed design from that activity. The
controller's figure is an estimate. The figures of the sign-off run are
given in the following table.

=========================================  ==========
Part, tt                                   Power
=========================================  ==========
fesga_osc, vdd and both references         1.391 mW
fesga_ctrl, flip-flops (estimate)          0.026 mW
fesga_ctrl, clock tree and gates           0.026 mW
fesga_ctrl, logic                          0.011 mW
power row, fesga_osc and fesga_ctrl        1.455 mW
fesga_osc with en low, current             1.05 uA
=========================================  ==========

The same activity on the routed layout of the sign-off run's flow, with
its extracted parasitics, gives 0.0625 mW for fesga_ctrl against the
placement estimate of 0.0638 mW (``python3 flow/ctrl_power.py --routed``,
run by hand). In the counting window 24 of the controller's flip-flops and
its seven clock gates see every oscillator edge, and the other registers
only the edges on which they change (Design, section 1). Outside the
counting window all three interpolator preamplifiers are powered. The current with en low is taken 0.1 to
0.2 us after en falls, with tdc_pwr0 still high. Before the clock gates the
same bench gave 2.495 mW at tt, 1.066 mW of it in fesga_ctrl
(doc/notes/ctrl_clock_power.rst).

Op-amp chopping
---------------

The vtoi_loop bench breaks the sense lead with a Tian probe and runs the
loop gain with chop held at 0 and at 1, at 3.6, 4.0 and 4.4 kOhm. A short
transient then toggles chop both ways with the core held still, and the
settling time runs from the chop edge until g_sense stays within 0.2 mV
(0.05 % of the gauge current) of its settled value in the new state. The
figures of the sign-off run are given in the following table.

=====================================  =========  =========  =========  ============  ===========
Figure                                 tt         ss_cold    ss_hot     ss_hot_rclow  ff_cold
=====================================  =========  =========  =========  ============  ===========
pm at 3600 Ohm, state 0/1, deg         95.9/95.9  94.1/94.1  92.8/92.6  82.6/82.5     100.4/100.4
pm at 4000 Ohm, state 0/1, deg         95.7/95.7  94.0/94.0  92.5/92.5  82.2/82.2     99.9/99.9
pm at 4400 Ohm, state 0/1, deg         95.4/95.4  93.8/93.8  92.3/92.3  81.8/81.8     99.5/99.5
unity gain at 4000 Ohm, MHz            8.4        4.7        5.4        7.5           14.7
chop settling, worst gauge, ns         13.6       16.0       15.7       15.7          9.6
=====================================  =========  =========  =========  ============  ===========

Both states are mirror images without mismatch, so the settling covers only
the switches' charge (a glitch of 3 to 5 mV). Three mismatch samples at tt
and 4 kOhm (``--samples 3 --at rgauge=4000``, the op-amp of commit
228a83a) gave a state difference of -1.50 to +1.55 mV
and a settling time of 46 to 55 ns, within the 200 ns aimed at. The op-amp
moves the frequency by less than 0.01 % between its states, and the
0.07 to 0.10 % that the freq bench reads now comes from the comparators
(Comparator chopping, below).

Comparator chopping
-------------------

The core bench (benches/core.sp) runs the core alone on its extraction with
about 100 uA into the mirror input, once with chop held at 0 and once at 1
from enable, and takes t_d from the ramp crossing of A to the start of the
ramp of B in each state. Rows core_delay_chop0 and core_delay_chop1 hold
each state to 3.0 ns, and core_delay the slower one. The figures of the
sign-off run are given in the following table.

=====================================  =========  =========  =========  ============  =========
Figure                                 tt         ss_cold    ss_hot     ss_hot_rclow  ff_cold
=====================================  =========  =========  =========  ============  =========
t_comp, state 0/1, ns                  2.21/2.22  2.31/2.31  2.56/2.57  2.46/2.48     1.81/1.82
t_d, state 0, ns                       2.46       2.73       2.66       2.73          2.14
t_d, state 1, ns                       2.48       2.75       2.68       2.75          2.16
t_d, state 1 - state 0, ps             17         23         19         27            18
freq, state 1 - state 0, %             0.073      0.076      0.067      0.098         0.074
=====================================  =========  =========  =========  ============  =========

The two states differ by the layout of the switches alone. The freq bench
reads them 0.067 to 0.098 % apart, 17 to 23 ps of each half period, and the
core bench alone 17 to 27 ps apart in t_d. The difference cancels in the
count with the pattern (chop_multiple_count, Model). The first cut of the
chopped comparator switched the gate of one output device between the drains
through nfet_01v8 pass switches, which at ss_cold carried it only 40 mV
above the trip level, and the extracted t_d reached 4.53 ns there
(doc/notes/comparator_chopping.rst,
doc/notes/core_layout_chopped_delay.rst).

Noise
-----

The noise bench (benches/noise.sp) runs .noise on standalone schematic
blocks at their operating points and takes the ramp timing from a transient
of the whole oscillator on the extracted core. ngspice has no periodic noise
analysis, so every figure is an estimate. Each share is given as the noise
at vref_g that gives the same fractional frequency noise, and the bench
prints every device's share as well as the groups below. The devices
between the choppers, xm1 to xm4 of the op-amp and xmp1, xmp2, xmn1 and
xmn2 of each comparator, are taken at their density at f0 / 64 - 8.6 kHz
and f0 / 64 + 8.6 kHz, with the unchopped tail of each half (4 to 8 %, set
by the whole pairs that fit) at 8.6 kHz added, and every other device at
8.6 kHz. The rows marked unchopped give the same groups with every device
at 8.6 kHz. The shares of the sign-off run are given in the following
table.

=====================================  ========  ========  ========  ============  ========
Share, nV/rtHz at vref_g               tt        ss_cold   ss_hot    ss_hot_rclow  ff_cold
=====================================  ========  ========  ========  ============  ========
Comparators, both, chopped             11.3      10.1      15.6      14.9          9.1
Same, unchopped                        50.3      39.2      57.5      56.1          45.4
Op-amp, follower and bias, chopped     9.1       9.8       11.5      9.9           6.9
Same, unchopped                        17.3      16.7      19.5      18.8          14.7
Mirror input                           15.7      15.9      16.4      16.4          15.2
Mirror timing legs                     14.0      14.3      14.9      14.5          13.3
vref_g source, 1 kOhm                  4.1       3.6       4.7       4.7           3.6
vth source, 1 kOhm                     3.7       3.2       4.2       4.1           3.2
Gauge, 4 kOhm                          8.2       7.2       9.4       9.4           7.2
Sum                                    27.4      27.0      31.5      30.4          24.7
Sum, counts rms in 1 s                 0.85      0.77      0.88      1.03          0.87
White period jitter, ps rms            9.4       7.8       15.3      12.4          7.0
=====================================  ========  ========  ========  ============  ========

Before the comparators were chopped and the mirror grew, the same bench gave
the following shares (sign-off run of commit 6f67fb3, first core, mirror
units of 4 um by 2 um).

=====================================  ========  ========  ========  ============  ========
Share, nV/rtHz at vref_g, before       tt        ss_cold   ss_hot    ss_hot_rclow  ff_cold
=====================================  ========  ========  ========  ============  ========
Comparators, both, unchopped           50.5      39.7      58.2      57.0          45.4
Op-amp, follower and bias, chopped     9.1       9.8       11.5      9.9           6.9
Mirror input                           26.2      27.1      26.0      26.0          26.1
Mirror timing legs                     23.3      24.3      24.3      23.7          22.7
Sum                                    62.9      55.4      70.1      68.6          58.1
Sum, counts rms in 1 s                 1.95      1.57      1.99      2.36          2.02
White period jitter, ps rms            7.8       6.0       12.4      10.0          5.7
=====================================  ========  ========  ========  ============  ========

Chopping takes the comparators to 20 to 27 % of their unchopped share, and
the mirror at four times its gate area lowers its input and legs by about 40
%. The count's noise estimate falls from 1.57 to 2.36 to 0.77 to 1.03 counts
rms in 1 s, which at the model's sensitivity is a resolution of 0.28 to 0.35
uT rms (Model, below). The budget is 20 nV/rtHz, 0.7 counts rms and 6 ps,
and 1 count is exceeded at ss_hot_rclow alone, where the oscillator runs
fastest of the slow corners. The mirror input and legs, now mostly channel
thermal noise, and the chopped comparators lead, ahead of the op-amp group
and the gauge. Three attempts to go further are recorded in
doc/notes/noise_chopped_comparators.rst. The white period jitter grew from
5.7 to 12.4 ps to 7.0 to 15.3 ps and misses its budget at every corner. The
ramp slope is unchanged, so the rise comes from the comparator's white floor
and bandwidth, where the input switches, the second output device and the
tail bias all changed, and which of them sets it is not traced. Offset and
noise are separate figures: the offset row is the model's zero-field count
(Model, below).

Interpolator
------------

The interpolator's transfer is measured by the model bench, which runs
act_clk at a whole number of oscillator periods plus one twelfth, so that
twelve boundaries give each channel four phases a quarter period apart at
every corner. It fits each channel's codes against the phase taken from the
waveforms. The longer 24-boundary sweep of benches/tdc.py runs outside CI
(benches/mismatch.toml, benches/crossings.toml). The figures of the sign-off
run are given in the following table.

=====================================  ========  ========  ========  ============  ========
Figure                                 tt        ss_cold   ss_hot    ss_hot_rclow  ff_cold
=====================================  ========  ========  ========  ============  ========
codes per period, channel 0            156.6     151.2     154.4     201.4         160.3
codes per period, channel 1            155.0     151.2     154.2     201.5         158.8
codes per period, channel 2            156.2     151.8     154.5     200.9         160.5
zero codes, channels 0/1/2             27/27/27  27/27/27  27/27/27  27/27/27      26/26/26
calibrated gain against fit, worst %   -1.02     -0.51     -0.34     +0.55         +0.75
largest residual, codes                0.45      0.40      0.41      0.41          0.29
=====================================  ========  ========  ========  ============  ========

The zero codes of 26 to 27 hold four sigma of the comparator offset above
code 0, and the largest calibration code, 229 at ss_hot_rclow, stays 26
codes below 255.

Each channel's comparator is a static PMOS preamplifier ahead of a
strong-arm latch, with an input offset sigma of 5.2 mV at tt (slow-ramp
testbench, 20 samples, schematic), and a 28-code pedestal holds four sigma.
The fixed-seed mismatch run (ten samples at tt, the 24-boundary sweep of
``make tdc-mismatch`` run with three jobs, extracted core, interpolator of
commit 4b5149d) gives the following per-channel figures.

======  ==================  ==================  ==================  ==============
Sample  Channel 0           Channel 1           Channel 2           Gain error, %
        zero, codes/period  zero, codes/period  zero, codes/period
======  ==================  ==================  ==================  ==============
1       28, 156.4           27, 155.7           31, 156.2           -0.88
2       26, 158.0           29, 157.0           33, 158.1           -0.67
3       30, 159.5           26, 158.7           22, 158.2           -1.07
4       28, 155.7           22, 155.1           25, 155.7           -1.08
5       28, 152.7           32, 153.3           26, 152.8           0.23
6       26, 155.1           25, 156.9           25, 156.5           0.61
7       28, 159.8           29, 159.7           32, 159.3           -1.05
8       29, 154.3           29, 154.7           23, 154.7           -1.08
9       28, 156.4           30, 155.8           24, 156.3           -0.86
10      29, 159.9           32, 161.1           31, 160.0           -0.70
======  ==================  ==================  ==================  ==============

Every zero code now lies between 22 and 33, so no conversion clips. The
gain error of the worst channel reaches -1.08 %, and five channels of
thirty lie just outside +-1 %. Most of it is one code of calibration
quantisation on top of a charge step of about -0.9 codes that every ramp
carries from the handover between the dump switch and the ramp switch. A
smaller dump switch removed the step in a scratch deck but gave wrong
conversions at ss_hot, and was not kept (doc/notes/tdc_comparator_offset.rst,
three attempts). The mismatch run has not been repeated since each
preamplifier gained its power switch (a 2/0.15 um pfet_01v8 in series with
its tail resistor, under 2 kOhm against about 70 kOhm) and each comparator
its own clock gate. The item stands in signoff/pending.

Model
-----

The model (model/) describes the oscillator as T/2 = t_d + t_c with
t_c = b R_g, fitted at each corner to block runs of the whole oscillator at
3.96, 4.000 and 4.04 kOhm, and at 4.000 kOhm 5 C below and above the corner
temperature. The gauge's own temperature coefficient is that of the kit's
res_high_po card at the corner temperature and acts only on the gauge. The
white period jitter and the frequency noise at 8.6 kHz come from the noise
deck's .noise run, and each interpolator channel's gain, offset and zero
code from a 12-boundary sweep of the act_clk phase. benches/model.py runs
these blocks at the corner and then replays fesga_ctrl over whole 1 s
windows in numpy, with boundary phases, 8-bit codes, calibration, weights
and rounding as in the RTL. The sensitivity comes from a shorter bench,
benches/model_sine.py, which runs the oscillator at 3.96, 4.000 and
4.04 kOhm and the noise deck at the corner temperature and replays the
window with an exact interpolator and the white jitter. It also replays the
same window with the channels measured at tt (model/tdc_transfer_tt.json,
written by model/transfer_record.py from a model bench run at tt) and
prints by how much that moves the count. On short records the replay gives the same
result and codes as fesga_ctrl in Icarus (tests/test_model_replay.py).

Every block run at 4.000 kOhm and the corner temperature measures both chop
states, and the replay follows the pattern of fesga_ctrl with M = 32 (the
system bench's prediction with its own M = 2). The oscillator's phase runs
at 1 + e_s times the mean rate in state s, with the toggles at whole edges
after each boundary, and the replay agrees with fesga_ctrl in Icarus on
results, codes and every toggle for a chopped oscillator with e = 1 %
(doc/notes/chop_replay.rst). chop_multiple_count is the zero-field count
with an exact interpolator and no jitter at half counts of 2 M k + 0, 1 and
2 edges plus one half, where a pattern restarted late would read about
2 e times the half count.

The reference chain is printed by the model bench: 80 mA, 1 mT and 520 um
give 41.6 nN, a Q of 54 gives 2.25 uN, and 0.0103 %/uN gives 0.0231 % peak,
which is 2946 counts in 1 s at 20 MHz, a slope of one and the 2/pi
demodulation factor. The field is therefore 1 mT for a 0.023 % peak
change, and one count is 1000 / count_sine uT.

The following table gives the model's figures at each corner from the
model_sine and model benches of the sign-off run. count_sine is the count of
a 0.023 % peak sine at 8.6 kHz in 1 s with an exact interpolator and white
jitter (seed 1), and the move is the change that the interpolator measured
at tt would make to it. count_ramp is the zero-field count under a 10 C
ramp across the window with the measured channels, quantisation and white
jitter (seed 1). The noise is the .noise estimate of section 4, and the
resolution is that noise in uT.

=====================================  ========  ========  ========  ============  ========
Figure                                 tt        ss_cold   ss_hot    ss_hot_rclow  ff_cold
=====================================  ========  ========  ========  ============  ========
f0 at 4.000 kOhm, MHz                  19.622    17.961    17.639    21.260        22.035
chop state difference, %               -0.0365   -0.0381   -0.0334   -0.0488       -0.0370
chop pairs a half, M = 32              17        15        15        18            19
slope of the fit                       0.9608    0.9605    0.9741    0.9597        0.9564
frequency against temperature, ppm/K   -177.0    -165.7    45.0      7.4           -272.4
gauge_tc of res_high_po, ppm/K         508       354       704       704           354
ideal count, 2/pi S f0 0.023 %         2761      2526      2516      2987          3086
count_sine, counts                     2759      2525      2515      2986          3084
move by the tt interpolator, counts    1         -1        0         0             0
sensitivity, counts/uT                 2.76      2.53      2.52      2.99          3.08
count_ramp, counts                     0         0         1         1             1
white period jitter, ps (estimate)     9.4       7.8       15.3      12.4          7.0
count_noise_rms_estimate, counts       0.85      0.77      0.88      1.03          0.87
resolution, uT rms (estimate)          0.31      0.31      0.35      0.34          0.28
odd ratio f0 / f_res                   2281      2089      2051      2473          2563
odd_ratio_quiet_count                  67        -28       0         6             -16
odd_ratio_count                        -3        -3        -7        1             -1
odd_ratio_drift_count                  -1        0         1         1             1
chop_multiple_count, e measured        0/0/0     0/0/0     0/0/0     0/0/0         0/0/0
chop_multiple_count, e = 1 %           0/0/0     0/0/0     0/0/0     0/0/0         0/0/0
=====================================  ========  ========  ========  ============  ========

The rows sensitivity (at least 2000 counts, worst corner) and offset
(within +-2 counts) are judged on count_sine and count_ramp. At an exact
odd ratio f0 / f_res and constant temperature the phases stand still at
every boundary, and the channels' calibration errors add up
(odd_ratio_quiet_count, without jitter). The white jitter spreads the
phases (odd_ratio_count), and the 10 C ramp spreads them further
(odd_ratio_drift_count).

The system bench runs the oscillator at 3.6, 4.0 and 4.4 kOhm itself and
predicts its own record with the same replay. The prediction and its error
against the latched count are given in the following table.

=====================================  ========  ========  ========  ============  ========
Figure                                 tt        ss_cold   ss_hot    ss_hot_rclow  ff_cold
=====================================  ========  ========  ========  ============  ========
count, transistors and logic           36        33        32        38            40
model_count                            38.0      35.0      34.0      41.0          43.0
model_error_pct                        5.6       6.1       6.2       7.9           7.5
chop pairs in every half, M = 2        1         1         1         1             1
=====================================  ========  ========  ========  ============  ========

Logic and flow
--------------

The logic bench (benches/logic.py) runs 35 cases of tb/tb_fesga_ctrl.sv
in Icarus around behavioural models of the oscillator and interpolator
(tests/cases/ctrl_cases.csv) and counts 0 failures. The behavioural
oscillator runs 1 % faster in chop state 1 in the chop cases, and the bench
rebuilds the pattern from the outputs in every case: the same toggles in
every counted half, no toggle outside a window, and no ramp or calibration
in state 1. Half counts of 1152 to 1154 and 1184 edges (M = 32) read a
zero-field result of 0. The reset
case asserts reset at start, while idle and inside a window, and finds
0 unknown outputs. tests/test_ctrl.py compares every output at every
clock of tb/tb_fesga_ctrl_power.sv with a build whose clock gates are held
open (tests/cases/fesga_clock_gate_open.sv), at product timing, on the
system bench's halves at 17 and 40 MHz, and with halves too short for the
converters. flow/flow.py runs the stock OpenROAD flow on
sky130_fd_sc_hd at a 25 ns clock on clk with act_clk as a 500 ns clock of its
own, then times the routed layout with its extracted parasitics at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, each alone, with a
5 % derate. The clock tree is built from clkbuf_2 and clkbuf_4 cells with
no dummy loads and no latency balancing against the gated branches, which
keeps the free-running part of the tree small (Power, above). The results
are given in the following table.

=====================================  ====================
Figure                                 Value
=====================================  ====================
setup slack, slow corner, ns           6.259
setup slack, fast corner, ns           11.313
hold slack, slow corner, ns            0.570
hold slack, fast corner, ns            0.118
detailed router violations             0
cells                                  4561
cell area, um^2                        43106
core area, um^2                        90011
die area, um^2                         93257
flow run time, minutes                 15.5 (15.2 at 4913afd)
=====================================  ====================

Planted faults
--------------

Each planted fault is a patch under tests/faults/ whose first lines say that
it is a deliberate test bug. signoff applies each to a copy of the project
and runs the check that it names. The faults and their results are given in
the following table.

===================================  ===============================  =========================================
Fault                                Check                            Result
===================================  ===============================  =========================================
opamp_compensation.patch             vtoi_pm, signoff/fesga.toml      caught, vtoi_pm -25.1 deg at ss_hot_rclow
ctrl_result_scale.patch              logic_bench, signoff/fesga.toml  caught, 12 failed cases at tt
layout_ramp_leg_via.patch            lvs, signoff/fesga_core.toml     caught by lvs
vtoi_limit_sense.patch               sensitivity, signoff/fesga.toml  caught, count_sine -906 to 845
===================================  ===============================  =========================================

vtoi_limit_sense.patch gives the current limit's sense device twice its
fingers, so the ceiling falls below the gauge current at 4 kOhm. The limit
then holds the follower, and the oscillator runs at 11.8 to 21.1 MHz with a
frequency that barely follows the gauge, so count_sine falls to -906 to
845 against at least 2000. Its row, sensitivity, comes from the model_sine
bench, which reruns three oscillator runs and the noise deck at each corner
under the patch, and the faults took 3.4 minutes after the rows in
the run of 4913afd.

Sign-off run time
-----------------

The clean-clone run of commit 4913afd took 41.1 minutes on 8 cores, over the
30 minutes aimed at, with all four planted faults caught in the same run. It
ran on a machine on which every bench took 1.2 to 2.1 times as long as on
the machine of the run of 60c7ee9 (26.6 minutes) for the same time points,
and its runs sum to 296.8 minutes (doc/notes/ci_time.rst). Its runs are
given in the following table, one row a bench, with the start of the first
run, the longest run, the summed wall time and the transient time points. The
flow uses two cores, the drawn core's configuration two, and every other
run one. Every run of the whole oscillator pays for each device of the
extracted core, so the core is drawn with fewer, wider fingers, 242
devices where the first drawing of the chopped comparators had 335
(doc/notes/ci_time.rst).

.. include:: notes/ci_time_summary.rst

Chop check
----------

``make chop-check`` (benches/chop_check.py) applies a test source to a copy
of the project and runs the system bench at tt with and without the
source, with chopping and with chop held at 0 (M = 0). It judges the move
of the chopped count against at most 1 count. ``GROUP=opamp`` puts a 10 mV
square between the op-amp's input chopper and the gate of xm1, +10 mV in
every up half and -10 mV in every down half, which without chopping acts as
a 2.5 % modulation of the gauge voltage in phase with up_down.
``GROUP=comp`` puts the same square between comparator A's input chopper
and the gate of xmp1, a 2.5 % modulation of A's threshold. A source inside
the drawn core would fail its LVS, so the comparator group simulates the
core from its schematic in its clean runs as well. The op-amp group ran at
commit cb1bbe9 with the extracted core and the unchopped comparators, and
the comparator group at commit bf28515. Their counts are given in the
following table.

=============================  =====================================  ==  =====  ===========  ====
Source                         Record                                 M   Clean  With source  Move
=============================  =====================================  ==  =====  ===========  ====
op-amp, xm1                    system record, 500 ns halves           0   37     28           -9
op-amp, xm1                    system record, 500 ns halves           2   37     32           -5
op-amp, xm1                    long record, 5 us halves, two periods  0   38     29           -9
op-amp, xm1                    long record, 5 us halves, two periods  1   38     37           -1
comparator A, xmp1             system record, 500 ns halves           0   40     45           +5
comparator A, xmp1             system record, 500 ns halves           2   41     43           +2
comparator A, xmp1             long record, 5 us halves, two periods  0   43     48           +5
comparator A, xmp1             long record, 5 us halves, two periods  1   43     44           +1
=============================  =====================================  ==  =====  ===========  ====

The check fails on the system record for both sources. Its halves hold
about ten edges, of which the pattern covers four (one pair of M = 2 after
the two-edge restart, with four edges kept for the synchroniser, the
interpolator's last period and a spare), so about half of every half stays
in state 0 and passes the source. The long record
(``--at act_period_ns=5000``, two periods of the same counted time) chops
about 90 of 98 edges in every half, and either source moves its count by
one count, within the limit. In the product a half holds about 1135 edges,
of which the pattern covers 1088. The item stands in signoff/pending as
chop-check.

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
3232d05). They were not run again with the chopped op-amp and comparators
or the redrawn core. The corners are tt with high and with low passives, ss at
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
the measured phase at tt, from the model bench's sweep.

.. image:: tdc_tt.png

The third figure shows the frequency against the gauge resistance at each
corner, the block runs of the model and system benches as markers and the
model's fit as lines.

.. image:: freq_gauge.png

The fourth figure shows the model's count in a 1 s window against the peak
field at tt and at the corner of the lowest count, with the band of the
noise estimate.

.. image:: model_count.png

The fifth figure shows the noise shares at 8.6 kHz as counts rms in 1 s at
each corner, .noise estimates.

.. image:: noise_shares.png

All five were written by ``python3 doc/plots.py`` from the spec folder of
the sign-off run of commit 369765b (extracted core, and the model for the
third and fourth). The noise shares take the chopped op-amp and comparators.

6 Layout
========

The core (mirror, timing capacitors, discharge switches, both comparators
with their retime cells, and the latch) is drawn by layout/fesga_core.py, a
klayout.db script that writes build/gds/fesga_core.gds. Its area is
35659 um^2 (131.5 x 271.2 um), and its extracted wiring capacitance is
2112 fF in all. The timing capacitors are a 4 x 4 array of 25.1 um
units with A and B on the diagonals of the inner four and shorted dummies
around them. Each discharge switch sits beside its capacitor's exit. The
mirror's 24 fingers of 16 um by 4 um lie in one row of two-finger islands
in centroid order, with a dummy at each end and the cascodes, one 4 um
finger a leg, above in the same order. The input and both timing legs have
their centroids within a tenth of a finger of the row's centre. Each
comparator's input pair (10 um fingers) and loads are interdigitated ABBA
with end dummies, its chopper switches, output devices and source switches sit in
its own group beside them, and its retime cell lies between it and the
latch in both rows. Side A and side B are placed alike about the latch.
Every group has its own guard ring, and all eight ports are labelled on
met3 in the top cell.

The same script writes the LEF abstract build/lef/fesga_core.lef: CLASS
BLOCK, the size of the cell, every port a pin on its met3 spine (vdd POWER,
vss GROUND, en, chop and vth inputs, idrain inout, iramp and osc_out
outputs), and every other shape of li1 and met1 to met4 as obstruction.

signoff/fesga_core.toml signs the core off on its own: drc in KLayout and
Magic, lvs, pex, lef and the rows core_delay, core_delay_chop0 and
core_delay_chop1 at the five corners. It ends with SIGNOFF PASS in the
sign-off run. The planted fault tests/faults/layout_ramp_leg_via.patch
leaves out one via2 of the ramp leg's mirror drain, and lvs catches it in
the same run.

.. image:: fesga_core_layout.png

The picture is written by doc/layout_plot.py from the GDS.

fesga_ctrl is placed and routed by flow/flow.py (Logic and flow, section 4)
in 90011 um^2 of core (93257 um^2 of die) with 4561 cells of
43106 um^2. Its layout is the flow's own and is not part of the drawn core.

7 Not yet met
=============

signoff/pending is the list of what is not met or not built, with the reason
for each row, and CI prints it. Every row of the specification has its
bench, and every binding row is met in the sign-off run. The following
items stand open.

=========================  ==================================================================
Item                       State
=========================  ==================================================================
noise_counts (stretch)     0.77 to 1.03 counts rms in 1 s against 0.7 (.noise estimate), above
                           1 count at ss_hot_rclow alone. Three attempts are recorded.
chop check                 the test sources move the chopped system count by -5 (op-amp) and
                           +2 (comparator) against 1 (Chop check, section 4).
period_jitter (stretch)    7.0 to 15.3 ps against 6 ps (.noise estimate), missed at every corner.
tdc_gain (stretch)         -1.02 to +0.75 % against +-0.7 %, missed at tt and ff_cold.
interpolator residue       -28 to +67 counts at an exact odd ratio without jitter or drift
                           (Model, section 4).
comparator offset          zero codes 22 to 33 under mismatch, none clipped, but the gain
                           error reaches -1.08 % against +-1 % (Interpolator, section 4).
MIM overlap                the extracted frequency may read about 4 % low (section 4).
sign-off run time          41.1 minutes and 296.8 summed minutes on a slower machine, against 30 and
                           200 (Sign-off run time, section 4).
=========================  ==================================================================
