Delay of the redrawn core with chopped comparators
==================================================

1 Floorplan
-----------

The core keeps its rows above the capacitor array. The input pairs sit next
to the array. The stage row above them holds the cascode bias NMOS, each
comparator's loads, chopper switches and output device, both discharge
switches, the NMOS side of both retime cells and the NMOS side of the latch.
The next row holds the tail and output loads (xmt, xml) with the PMOS side of
the retime cells and of the latch. Side A is on the left, and each retime
cell lies between its comparator and the latch in both rows.

The stage row is drawn upside down, with its drain tracks below it, so the
drain nets da and db of both comparators stay in the channel between that
row and the input pairs.

The spine of chop keeps 6 um from the ramp exits, because chop moves while a
ramp runs. Beside the exits it coupled 5.3 fF into capa and 4.5 fF into
capb, and it now couples 0.9 fF and 0.1 fF.

The mirror's 48 fingers of 8 um by 4 um were first split into two rows of
24, the upper row the mirror image of the lower one. The sign-off runs then
showed that every run of the whole oscillator paid for each extracted
device (doc/notes/ci_time.rst), and the core is now drawn with fewer, wider
fingers: the mirror as one row of 24 fingers of 16 um by 4 um in islands of
two fingers on one source, in the order IABIRIABIRIABIQIBAIRIBAI (I input,
A and B timing legs, R ramp leg, Q bias leg) with a dummy at each end, the
cascodes as one 4 um finger a leg in the same order, and the comparator
pairs and tails in 10 um fingers (the output loads in 12 um). The input and
the timing legs have their centroids within a tenth of a finger of the
centre, the ramp leg within a finger, and the bias leg within three. The
extraction fell from 335 to 242 devices.

2 Result
--------

The row core_delay allows 3.0 ns in each chop state. The table below gives
t_d of ``benches/core.sp`` at the five corners, on the schematic
(`signoff sim signoff/fesga_core.toml core --schematic`) and on the
extracted layout (`signoff run signoff/fesga_core.toml`, capacitance only).

=============  ===============  ===============  ===============  ===============
Corner         Schematic,       Schematic,       Extracted,       Extracted,
               state 0, ns      state 1, ns      state 0, ns      state 1, ns
=============  ===============  ===============  ===============  ===============
tt             1.61             1.63             2.47             2.46
ss_cold        2.52             2.57             4.53             4.46
ss_hot         1.74             1.74             2.70             2.68
ss_hot_rclow   1.83             1.81             2.82             2.82
ff_cold        1.41             1.40             2.16             2.14
=============  ===============  ===============  ===============  ===============

The row is missed at ss_cold in both states and met at the other corners.

3 Cause
-------

At ss_cold the output chopper switch passes o1 only up to about 0.76 V,
while db reaches 1.13 V. xso1 and xso2 are nfet_01v8 with their gates at
1.62 V, so the last part of the o1 swing goes through a switch near its
threshold, and xmcs pulls trip down slowly. The schematic already spends
2.29 ns of its 2.52 ns in the comparator there, and the extraction adds
1.25 ns more to the comparator alone. The latch then waits for trip to fall
below its NMOS threshold, about 1 ns after trip crosses half the supply.

The share of each net was found by running the ss_cold extraction with the
wiring capacitors of chosen nets left out (state 0). The table below gives
the result.

=========================================  ==========
Wiring capacitance left out                t_d, ns
=========================================  ==========
None                                       4.54
trip_a, trip_b (35 to 36 fF each)          3.78
da, db of both comparators (19 to 20 fF)   4.07
o1 of both comparators (6 to 7 fF)         4.33
Every net                                  2.70
=========================================  ==========

Even with no wiring at all the extracted devices give 2.70 ns, so the layout
has about 0.3 ns to spend at ss_cold. The layout adds 0.75 to 0.99 ns at
the other corners, and the previous core added 0.58 ns at tt.

4 Layout changes tried
----------------------

The placements below were each extracted and run at all five corners. The
table gives state 0 at ss_cold and tt.

===================================================  ============  ========
Placement                                            ss_cold, ns   tt, ns
===================================================  ============  ========
Stage row upright                                    4.69          2.68
Stage row flipped                                    4.65          2.64
Flipped, chop spine clear of the exits (kept)        4.53          2.47
Flipped, bias NMOS apart and the stage row centred   4.92          2.78
As above, delay-path nets in the nearest slots       4.90          2.77
Flipped, retime cells outside the comparators        4.65          2.63
===================================================  ============  ========

Moving the retime cells out shortened trip by only 3 fF and did not change
t_d, so they stay beside the latch. Placing the delay-path nets in the slots
nearest each row lowered trip to 24 fF without a gain in t_d. The 0.27 ns
that the position of the bias NMOS made, and the 0.17 ns that the chop spine
made at tt with no change in the wiring capacitance of the delay-path nets,
have not been traced.

5 Fix
-----

The output chopper is gone. Each first-stage drain now has its own output
device (xmcs1 on db, xmcs2 on da), and an NMOS switch in its source (xss1,
xss2, 8/0.15 um) picks the one of the state. The switches sit at vss with
the full gate drive, and da and db carry the same load in both states. The
input and load-gate switches grew from 2 and 1 um to 4 um, and the latch
pull-ups xpa1 and xpb1, which raise phi from trip, from 2 to 4 um, because
phi now also reaches a retime cell. The p row is placed after the stage
row, latch over latch and each retime cell beside it, so that every net
local to a retime cell finds its spine.

The table below gives t_d of the extracted core after each step, state 0,
from ``signoff run signoff/fesga_core.toml --only drc,lvs,lef,pex,spec``
with 25.6 um MIM units. The first line is the same run as section 2.

===================================================  ============  ========
Step                                                 ss_cold, ns   tt, ns
===================================================  ============  ========
Output chopper xso1, xso2 (section 2)                4.53          2.47
Output device picked by its source switch            3.02          2.44
And 4 um input and load-gate switches, 4 um xpa1     2.77          2.42
===================================================  ============  ========

The last line meets the row at every corner in both states. The MIM units
then shrank from 25.6 to 25.1 um to centre freq_4k, which gives 17.79 to
22.06 MHz over the five corners (``signoff sim signoff/fesga.toml freq``,
extracted core), against 17.22 to 21.34 MHz before.
