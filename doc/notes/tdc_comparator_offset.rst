Interpolator comparator offset under mismatch
=============================================

1 Failure
---------

The fixed-seed mismatch run of the interpolator (``make tdc-mismatch``,
ten samples at tt, schematic) gave calibrated gain errors of -13.0 to
+4.7 %, against +0.12 % without mismatch. In several samples a channel's
zero-length conversion read code 0, so the comparator offset had pushed it
below the 16-code pedestal, the zero code clipped and the calibration was
wrong. In sample 7, for example, channels 1 and 2 read zero codes of 0 and
calibrated 145 and 141 codes against 155.6 and 162.1 fitted.

2 Cause
-------

A slow-ramp testbench of fesga_tdc_comp alone (schematic, 6 to 12 seeded
samples at tt, scratch decks not kept) puts the trip points of the present
comparator about 40 to 60 mV either side of zero, about 30 codes. Switching
off the mismatch of one device group at a time showed that the input pair
is not the main source. The cross-coupled pairs, the reset switches and the
output latch each spread the trip point about as much, because the input
pair acts as a switch from the first nanosecond of evaluation and
integrates almost nothing before the latch decides. Without mismatch the
first and last trip points of one ramp also differed by up to 120 mV, so
the decision near the threshold depends on the clock edge and on the
previous decision.

3 Trials
--------

Wider and longer input pairs (up to 32/1 um), larger cross-coupled
devices, a current-limited tail, lvt cross-coupled PMOS and 100 to 200 fF
on the internal nodes all left a spread of 20 to 120 mV. Delaying the tail
clock by two inverters, so that the resets release first, removed the
flipping decision but left a sigma of 27 to 59 mV.

4 Fix
-----

None is in the design yet. The capacitor array allows a zero code between
about 3 and 55 at ss_hot_rclow, which needs an offset sigma of about 8 mV.
A double-tail comparator with an integrating preamplifier and a separate
latch is the next candidate, with the pedestal then set near 25 to 30
units. signoff/pending lists the item.
