.. ----------------------------------------------------------------------------
.. chop_replay.rst
.. Chop pattern in the numpy replay
.. ----------------------------------------------------------------------------

Chop pattern in the numpy replay
================================

The replay follows the chop output of fesga_ctrl. The phase table at the mean
frequency of both states is built as before. In state s the oscillator runs at
f_mean (1 + e_s), so its own phase has a constant slope of 1 + e_s against the
mean phase, and the slope changes only at the rising edges where chop moves
(capture + 2 + j M). model/replay.py builds this piecewise linear map half by
half from the capture at each act_clk fall and then remakes the table at the
grid times and the toggle times together, so replay() reads it unchanged. A
1 s window at M = 32 holds about 17 200 halves and 570 000 toggles and builds
in under a second. With M = 0, or a record without the states' runs, the
table is the mean one and every figure is exactly the unchopped one.

The pairs P are fixed at the window's first boundary from the shorter of the
two halves that end there, counted from capture to capture. Those two halves
run in state 0 alone, so they hold about e_0 more edges than the halves of
the window, which the margin of one thirty-second covers. The window opens only
after two counted act_clk falls, and window_start waits for them.

Because every half holds exactly P M edges in state 1, a change of frequency
reaches the count through the state-0 edges alone. The sensitivity therefore
scales with 1 + e_0 rather than with the mean frequency. At e = 0.1 % the tt
record of tests/cases gives count_sine 2785 against 2782 unchopped.

Halves near a multiple of 2 M
-----------------------------

The corner figures run halves of 2 M k + d + 1/2 edges (d = 0, 1, 2), so that
the captures alternate between 2 M k + d and 2 M k + d + 1 edges. The table
gives the counts of a 1 s window with an exact interpolator and no jitter, at
k = 18 (1152 edges). The e as run comes from the model bench at tt on the
extracted core with the schematic bias, op-amp and interpolator (``signoff
sim signoff/fesga.toml model --corner tt --samples 0 -j 1 --out
/tmp/model/model_tt``), where chop_e_pct is -0.001 % without mismatch. The last row is a rule built in tests/test_model.py only, in which
chop toggles every M edges up to the next boundary with no hold.

=========================================  =====  =====  =====
Case                                       d = 0  d = 1  d = 2
=========================================  =====  =====  =====
Restart with hold, e as run (model bench)      0      0      0
Restart with hold, e = 1 %                     0      0      0
No hold, e = 1 %                             170    165     33
=========================================  =====  =====  =====

Without the hold, the two edges from each capture to its restart run in
state 1 after one kind of half and in state 0 after the other, which leaves
2 e a period, 172 counts at e = 1 % over 8600 periods. At d = 2 the last
toggle falls at or before the capture after both kinds of half, and little
is left.

Against the controller
----------------------

tests/test_model_replay.py runs fesga_ctrl in Icarus on an oscillator that
follows its chop output with e = +-1 %, at M = 1 and 2 on the system bench's
edges and at M = 32 at 2 M k + d + 1/2 edges, under a sine and with a step
that makes every boundary cut the pattern in state 1. The latched results, the
interpolator codes and every chop toggle agree with the replay.
