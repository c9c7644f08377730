Interpolator comparator offset under mismatch
=============================================

1 Failure
---------

The fixed-seed mismatch run of the interpolator (``make tdc-mismatch``, ten
samples at tt, schematic) gave calibrated gain errors of -13.0 to +4.7 %,
against +0.12 % without mismatch. In several samples a channel's zero-length
conversion read code 0, because the comparator offset had pushed it below
the 16-code pedestal. The zero code then clipped and the calibration was
wrong. In sample 7, for example, channels 1 and 2 read zero codes of 0 and
calibrated 145 and 141 codes against 155.6 and 162.1 fitted.

2 Cause
-------

The comparator was a PMOS-input strong-arm latch with the top plate on its
input pair. The pair acts as a switch from the first nanosecond of
evaluation and integrates almost nothing before the latch decides, so the
mismatch of the cross-coupled pairs, the reset switches and the output
latch reaches the input nearly undivided. Wider and longer input pairs (up
to 32/1 um), larger cross-coupled devices, a current-limited tail, lvt
cross-coupled PMOS, 100 to 200 fF on the internal nodes and a tail clock
delayed by two inverters all left a spread of 20 to 120 mV.

The trip point is measured with a slow-ramp testbench of fesga_tdc_comp
alone (schematic, the kit's mm sections, seed 11, reltol 1e-4, 0.1 ns
maximum step). Twenty instances sit in one deck and each draws its own
mismatch. clk runs at 20 MHz, inn is vss, and every inp is driven by an
ideal source that ramps through 0 V. The trip point is the input of the
first evaluation that sets dec, and a falling ramp in the same deck shows
whether a decision depends on the previous one. Each instance needs its own
ideal source. Twenty input pairs on one node fed through 1 kOhm and 5 pF
moved that node by tens of millivolts during evaluation and shifted the
mean trip point by about 10 mV.

On a ramp of 1 mV a cycle the strong-arm latch tripped between -64 and
+111 mV, a sigma of 42 mV (about 26 codes at tt).

3 Attempts
----------

Two comparators were tried against the goal of an offset sigma of 8 mV or
less. Their trip points from the slow-ramp testbench (20 samples, seed 11,
tt, schematic) are given in the following table, with the strong-arm latch
for reference. The current is the average supply current of one comparator
with clk at 20 MHz.

=======  ================================  =========  ========  ===========
Attempt  Comparator                        Sigma, mV  Mean, mV  Current, uA
=======  ================================  =========  ========  ===========
none     strong-arm latch                  42         +10.9     1.3
1        double-tail, integrating preamp   3.6        +1.2      3.9
2        static preamp, strong-arm latch   5.2        0.0       10.1
=======  ================================  =========  ========  ===========

3.1 Attempt 1, double-tail comparator
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A PMOS pair (8/1 um) fed from a long tail switch (1/1 um) integrated its
current difference on two nodes held at vss during reset. These nodes drove
the NMOS inputs (2/0.5 um) of a latch whose outputs were precharged to vdd
and buffered by inverters into the NOR latch. The offset met the goal on a
ramp of 0.25 mV a cycle, and rising and falling ramps agreed within 0.5 mV
in every instance.

In the 24-boundary sweep with mismatch (``signoff sim benches/mismatch.toml
tdc --corner tt --samples 10``, schematic) the first three samples gave zero
codes of 22 to 26 on every channel, but gain errors of -2.0, -7.2 and
-4.7 % and fit residuals of up to 27.7 codes. Single SAR trials had been
decided wrongly with 18 to 42 mV at the input. The run was stopped after
those three samples.

A scratch SAR deck of fesga_tdc_channel, which applies fixed trial codes to
a preloaded top plate, reproduced the fault without mismatch at the bench's
own step control (tran 1 ns with a 1 ns maximum step, default reltol). 20
of 224 trials were decided wrongly, some with 120 mV at the input. With
reltol 1e-4 and a 0.1 ns maximum step, all 1344 trials of 24 mismatch
samples were decided correctly. The latch had decided correctly, and then
the losing integration node caught up within one 1 ns step and the
solution jumped to the other state. The fault belongs to the simulation,
but the sweep runs at those steps, so the comparator was changed instead.

3.2 Attempt 2, static preamplifier and strong-arm latch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The strong-arm latch is kept, and a static PMOS preamplifier with poly
resistor loads drives its inputs. The latch inputs settle long before
evaluation and stay put while it decides, as the top plate did for the
original comparator. At the bench's step control the scratch SAR deck
decided all 224 trials correctly without mismatch. With mismatch (12
samples, seed 5) four trials of one sample disagreed with the assumed
threshold, all in the same direction and 7 to 11 codes below it, which is
that sample's offset and not a wrong decision.

The same slow-ramp testbench at 1.62 V with the ss mm section and nominal
passives gave a sigma of 6.8 mV at 125 C and 5.4 mV at -40 C.

3.3 Attempt 3, charge step at the start of a ramp
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The calibrated gain is the difference of a one-period calibration
conversion and the zero conversion, while the fitted gain is a slope. A
charge that every ramp carries therefore enters the calibrated gain in full
and leaves the fitted gain untouched.

The step was measured in a scratch deck of fesga_tdc (schematic, no
mismatch, reltol 1e-4, 5 ps maximum step). iramp is fed by an ideal source
of about 30 uA with 15 fF on the node, and osc_out is held high, so the
comparators stay in reset. tdc_cal, the arm and the clear pins are driven
through 500 Ohm with 0.2 ns edges, as the controller drives them in the
cosim deck. Channels 0, 1 and 2 receive calibration pulses of 1, 0.4 and
1.4 periods in turn. Each channel's charge is then read in codes by
switching its bottom plates to a code near its ramp and reading the
residual top-plate voltage near the pedestal level, which keeps the
nonlinear gate capacitance of the preamplifier out of the reading. The step
is the one-period charge less the difference of the 1.4 and 0.4 period
charges.

With the committed sizes the step is about -0.9 codes at every corner. The
window chain does not cause it. ron0 is 22 ps longer than tdc_cal at tt and
13 ps longer at ss_hot, which is worth less than +0.1 codes, and narrowing
xsteer from 2 to 0.42 um moved the error by only 0.03 %. The step comes
from the handover between xdump and xsteer. Before a ramp the dump holds
iramp at 12 mV (tt) while the top plate sits at the pedestal level of
41 mV, and dump falls 97 ps after ron0 rises (172 ps at ss_hot). While both
switches conduct, the top plate discharges into the dump, and the iramp
node is then charged up to the ramp's level from the ramp current. A
narrower and longer xdump idles iramp higher and turns the step positive,
as the following table shows (tt, 51 ns period).

==========  ===========
xdump, um   Step, codes
==========  ===========
2 / 0.15    -0.85
0.42 / 0.3  +0.06
0.42 / 0.5  +0.22
0.42 / 1    +0.58
==========  ===========

At each corner's own period the scratch deck gives the steps of the
following table. With xdump at 0.42/0.3 um iramp idles at 225 mV at ss_hot
and 67 mV at ff_cold.

=======  ==========  ========================  ==========================
Corner   Period, ns  Step at 2 / 0.15, codes   Step at 0.42 / 0.3, codes
=======  ==========  ========================  ==========================
tt       51.2        -0.85                     +0.06 (51 ns)
ss_hot   56.2        -0.89                     +0.19
ff_cold  45.85       -0.92                     +0.00
=======  ==========  ========================  ==========================

The model bench (12-boundary sweep, schematic, no mismatch, one run per
corner) did not follow the scratch deck. Its figures are given in the
following table, each written as channels 0/1/2, with the committed xdump
for reference.

=======  ==========  ==========  =================  ===========  ===================
Corner   xdump, um   Zero        Fitted             Calibrated   Gain error, %
=======  ==========  ==========  =================  ===========  ===================
tt       2 / 0.15    28/28/28    157.3/157.2/156.1  156/156/156  -0.80/-0.76/-0.07
tt       0.42 / 0.3  28/28/28    157.5/157.1/157.6  157/157/157  -0.32/-0.08/-0.38
tt       0.42 / 0.5  28/28/28    157.6/157.1/157.7  157/157/157  -0.37/-0.08/-0.43
ss_hot   2 / 0.15    28/28/28    154.4/153.3/154.8  152/153/153  -1.53/-0.16/-1.17
ss_hot   0.42 / 0.3  28/28/28    153.9/140.0/154.8  153/153/153  -0.57/+9.27/-1.17
ss_hot   0.42 / 0.5  28/28/28    154.3/153.6/130.3  154/154/154  -0.21/+0.27/+18.15
ff_cold  2 / 0.15    26/26/26    161.8/161.7/161.1  162/162/162  +0.14/+0.21/+0.57
ff_cold  0.42 / 0.3  28/28/28    162.5/161.6/161.6  161/161/161  -0.90/-0.35/-0.38
ff_cold  0.42 / 0.5  28/28/28    161.4/161.3/162.0  161/161/161  -0.24/-0.20/-0.59
=======  ==========  ==========  =================  ===========  ===================

At tt both resized dumps raised every calibrated count by one and halved
the worst error, but left it at -0.38 and -0.43 %. At ff_cold the zero code
rose by two and the calibration code by one, so the calibrated count fell
by one. The scratch deck does not explain the zero code, because the zero
conversion carries no ramp. Each corner gives a single zero and
calibration conversion per channel, and the three channels lie within one
code of each other, so one run per corner cannot resolve a change of less
than a code. At ss_hot both resized dumps produced one wrong boundary
conversion, which the committed sizes did not. In the 0.42/0.3 um run
channel 1 read 128 where its fit gives about 95, because the MSB trial was
kept with the residue about 33 codes below the threshold. In the 0.42/0.5 um
run channel 2 read 64 where its fit gives about 44. Neither fault has been
traced. The 0.42/0.3 um dump idles iramp at 225 mV at ss_hot against
20 mV with the committed size, so the off steering switches of the
converting channels see a larger drain voltage.

The target of +-0.35 % at tt, ss_hot and ff_cold was not met, so xdump
stays at 2/0.15 um and the ten-sample mismatch run was not repeated.

4 Fix
-----

4.1 Comparator
^^^^^^^^^^^^^^

fesga_tdc_comp is attempt 2. Its ports, its clocking (evaluation while clk
is low, reset while high) and the NOR latch that holds the decision through
reset are unchanged. The preamplifier has a gain of about 3.4 at tt
(operating point with 10 mV at the input), and its outputs sit near 0.27 V.
It draws its current whether the interpolator is enabled or not, about
10 uA at tt, so the three channels add about 55 uW. The freq bench at tt
(schematic, no mismatch) reads 1.155 mW for the power row. The devices are
listed in the following table.

=========  ==============  ==========  ===========================================
Device     Type            Size, um    Purpose
=========  ==============  ==========  ===========================================
xrt        res_high_po     0.35 x 75   preamplifier tail, about 10 uA at tt
xpa1/2     pfet_01v8       8 / 1       preamplifier pair on the top plate and vss
xrl1/2     res_high_po     0.35 x 60   preamplifier loads, outputs near 0.3 V
xtail      pfet_01v8       4 / 0.15    latch tail, clocked
xin1/2     pfet_01v8_lvt   4 / 0.35    latch inputs, driven crossed (a2, a1)
xcp1/2     pfet_01v8       2 / 0.15    cross-coupled PMOS
xcn1/2     nfet_01v8       1 / 0.15    cross-coupled NMOS
xr1 to 4   nfet_01v8       0.5 / 0.15  reset of the latch outputs and inner nodes
xs1/2      fesga_tdc_nor2              decision held through reset
=========  ==============  ==========  ===========================================

4.2 Pedestal and range
^^^^^^^^^^^^^^^^^^^^^^

A code is about 1.60 mV at 1.8 V and 1.44 mV at 1.62 V. Four sigma of
attempt 2 at ss_hot is 27 mV, or 19 codes. The zero code must stay above 0
by that margin, and the zero code plus the longest period (201 codes at
ss_hot_rclow) must stay below 255 by the same margin. The pedestal capacitor
xcp is therefore 28 units instead of 16, which puts the zero code at 27.

The zero codes of the following table come from a scratch deck of
fesga_tdc_channel with attempt 2 at each corner (schematic, no mismatch,
reltol 1e-4). It clears the channel, releases clr, applies one code to the
bit inputs and reads the decision, once for every code from 0 to 47. The
zero code is the largest code still decided high, which a SAR conversion of
a zero-length ramp also returns. The ramp switch stays off, so its charge
injection is not included. The codes per period are the largest channel's
of the sign-off run in doc/datasheet.rst, which the pedestal does not
change, and the calibration code is the sum of the two.

============  =========  ================  ================
Corner        Zero code  Codes per period  Calibration code
============  =========  ================  ================
tt            27         158               185
ss_cold       27         155               182
ss_hot        27         155               182
ss_hot_rclow  27         201               228
ff_cold       27         163               190
============  =========  ================  ================

With 16 units the sign-off sweep read zero codes of 13 and 14, so the
scratch deck and the sweep agree on the 12 added units. The 24-boundary
sweep was run with the new comparator at tt only.

4.3 Mismatch run
^^^^^^^^^^^^^^^^

The fixed-seed mismatch run with attempt 2 (``signoff sim
benches/mismatch.toml tdc --corner tt --samples 10``, schematic core, seeds
1 to 10) gives the per-channel figures of the following table, each written
as channels 0/1/2. The gain error compares the calibrated codes with the
fitted codes per period, and the residual is the largest of the three
channels.

======  ==========  =================  ===========  =================  =========
Sample  Zero        Fitted             Calibrated   Gain error, %      Residual
======  ==========  =================  ===========  =================  =========
1       28/27/31    156.4/155.7/156.2  155/155/155  -0.88/-0.48/-0.76  0.486
2       26/29/33    158.0/157.0/158.1  157/157/157  -0.61/-0.01/-0.67  0.557
3       30/26/22    159.5/158.7/158.2  158/157/158  -0.95/-1.06/-0.12  0.612
4       28/22/25    155.7/155.1/155.7  154/155/155  -1.08/-0.08/-0.46  0.623
5       28/32/26    152.7/153.3/152.8  153/153/153  +0.22/-0.20/+0.15  0.584
6       26/25/25    155.1/156.9/156.5  156/156/156  +0.61/-0.60/-0.34  0.706
7       28/29/32    159.8/159.7/159.3  160/158/159  +0.11/-1.05/-0.20  0.502
8       29/29/23    154.3/154.7/154.7  153/153/153  -0.82/-1.08/-1.07  0.563
9       28/30/24    156.4/155.8/156.3  156/155/155  -0.25/-0.49/-0.86  0.578
10      29/32/31    159.9/161.1/160.0  160/160/160  +0.08/-0.70/-0.01  0.596
======  ==========  =================  ===========  =================  =========

No zero code clips any more. The zero codes run from 22 to 33, and the
largest fit residual is 0.71 codes, so no boundary conversion strayed
from its fit by a whole code.
The gain errors run from -1.08 to +0.61 %, and five channels in four
samples lie between -1.05 and -1.08 %, just outside +-1 %.

5 Open items
------------

The remaining gain error is about one code. Across the 30 channels the
calibrated count sits on average 0.7 codes below the fitted codes per
period, and the fit intercept sits on average 0.3 codes below the zero
code. The two move together (correlation 0.86), and the three channels of
a sample tend to share a sign. In sample 8 every intercept lies about 1.2
codes below the zero code, and in sample 5 every intercept lies above it.
This points at a charge step that every ramp carries and the zero-length
conversion does not, set by blocks the channels share, rather than at the
comparators. Section 3.3 traces about 0.9 codes of it to the handover
between xdump and xsteer, but a resized xdump did not bring the model bench
within +-0.35 %. A single integer zero code and
calibration code leave up to one code of quantization on top of it.

The offset was measured at tt, ss_hot and ss_cold only, with nominal
passives. Attempt 2 adds about 55 uW of static current that flows while en
is low. The row tdc_gain_mismatch and the pending items tdc-gain and
tdc-comparator-offset still quote the strong-arm figures.
