Sign-off run time
=================

1 Where the time goes
---------------------

``make check`` runs signoff/fesga.toml and signoff/fesga_core.toml side by
side on 8 cores. signoff starts the runs of a configuration in the order of
the locked rows, so the five system runs start first, then model_sine, the
model bench, the flow and the block decks. The planted faults start only
once every row has finished. The run therefore lasts at least as long as
the longest system run plus the longest fault run, and at least as long as
the sum of all run times over 8 cores.

One ngspice run of the whole circuit with d_cosim costs 5 to 8 ms a time
point, and its digital events and comparator edges set 3500 to 4600 points
a microsecond (system bench, the run of section 3). The system record
cannot lose any of its 20 periods, and the ff_cold run, whose oscillator is
the fastest, takes the most points at the highest cost a point and carries
the run.

2 Changes
---------

The clean-clone run of commit 5ae76ba took 46.4 minutes on 8 cores and
about 337 CPU minutes. Its five system runs took 20 to 35 minutes each, the
five model bench runs 14 to 19 minutes, and the planted fault aimed at the
model ran outside CI. The following changes were made against it.

* The cosim deck of the system and model benches takes KLU at tmax 1 ns,
  and the block decks tmax 1 ns with trtol 1 where their figure converges,
  with 2.0 to 4.1 times fewer points (doc/notes/step_control.rst). The
  model bench, whose sweep and block runs take both, now takes 5.4 to 9.6
  minutes a corner instead of 14 to 19.
* The system bench releases reset one act_clk period earlier. The window
  then opens at 4.5 us at every corner instead of 5.0 us, and the record
  ends 0.4 us after the latest 20th result, at 26.5 us instead of 28.4 us.
  The calibration of 55 clocks and the 20 periods are kept.
* The sensitivity row comes from model_sine, three oscillator runs and the
  noise deck at the corner, 2 to 3 minutes a corner. The current-limit
  fault aimed at it runs in the sign-off run and reruns only model_sine.
* The noise deck times six periods instead of ten, so that the oscillator
  slowed to 11.6 MHz by that fault at ss_hot still gives a figure.

3 Runs
------

The run of commit 0c85f93 (a clean clone on a machine shared with three
other simulations) took 37 minutes and failed, because the noise deck
stopped under the current-limit fault at ss_hot. With the six-period
timing, the clean-clone run of commit c507546 on an otherwise idle machine
took 23.2 minutes with SIGNOFF PASS for both configurations and all four
planted faults caught. The clean-clone run of commit d48e4d5, which changed
only documents, a test record and the demo's message, took 22.3 minutes
with the same verdicts and the same figures. In that run the system run at
ff_cold took 16.7 minutes, the flow ended at 17.9 minutes, and the faults
took 3.4 minutes after the last row. The sum of its run times was 151.3
minutes, 18.9 minutes over 8 cores.

With chopping the op-amp grew about four times, the freq and slope decks
measure both chop states, and the vtoi_loop bench runs a toggle transient.
The clean-clone run of commit cb1bbe9 took 37.6 minutes, with a sum of run
times of about 235 minutes, and failed short_current at ss_hot_rclow
(doc/notes/short_current_opamp.rst). Its freq decks ran 1.7 us, its
vtoi_loop transient 3 us, and every command bench ran its block decks one
after another. The following changes were made against it.

* The freq and slope decks run 1.2 us, with chop toggled at 0.8 us.
* The vtoi_loop transient toggles chop at 0.2 and 0.6 us and stops at 1 us.
* The system bench runs its three block decks beside the whole circuit,
  the model bench runs its interpolator sweep beside its block decks once
  the nominal frequency is known, and model_sine runs its noise deck beside
  its oscillator runs.

The clean-clone run of commit 5d2d94e, with 1 us freq decks, took 25.9
minutes but failed to catch the current-limit fault, because model_sine
under that fault at ss_hot found fewer than two periods in a 200 ns state
window. The freq and slope decks then went to
1.2 us with 300 ns state windows. The clean-clone run of commit 6f67fb3 on
an otherwise idle machine took 25.7 minutes (1541 s) with SIGNOFF PASS for
both configurations and all four planted faults caught. Its system run at
ff_cold took 20.9 minutes, the rows ended at 21.9 minutes, and the faults
took 2.5 minutes after them. The sum of its run times was 187 minutes,
23.4 minutes over 8 cores.

The chopped comparators, their retime cells and the redrawn core raised the
extracted core from 257 to 335 devices. A freq deck at tt alone, one
thread, took 2.66 ms a time point on the old core and 3.06 ms on the new
one, 15 % more, and 5 % more points. Leaving out or grounding the 646
wiring capacitors changed nothing, so the devices set the cost. The
clean-clone run of commit bf28515 took 35.0 minutes. Its system run at
ff_cold took 28.3 minutes, and its core bench ran two 1.2 us records a
corner, 4.1 minutes each, beside the system runs. The core bench then took
its tenth period from 0.75 us records, and signoff/fesga_core.toml runs on
two cores beside the whole circuit. The clean-clone run of commit 523963f
took 35.4 minutes with SIGNOFF PASS for both configurations and all four
planted faults caught. Its core bench took 2.0 minutes a corner, but the
system run at ff_cold took 29.3 minutes, the rows ended at 31.0 minutes
and the faults took 3.3 minutes after them. The runs on this machine slow
each other down: three freq decks side by side took 21 to 23 s each
against 13 s alone.

Since every run of the whole oscillator pays for each device of the
extracted core, the core was drawn again with fewer, wider fingers: the
mirror as one row of 16 um fingers, the cascodes as one 4 um finger a leg,
and the comparator pairs and tails in 10 um fingers. The extraction fell
from 335 to 242 devices. The clean-clone run of commit 60c7ee9 on an
otherwise idle machine took 26.6 minutes with SIGNOFF PASS for both
configurations and all four planted faults caught. Its system run at
ff_cold took 18.3 minutes, the rows ended at 22.1 minutes and the faults
took 2.6 minutes after them. The sum of its run times was 198 minutes.
The clean-clone run of commit 92244a1, which changed only documents, took
26.3 minutes with the same verdicts and figures. doc/ci_time.py counted each
planted fault's own folder as a run beside the runs below it, although its
command only waits for them, so the sums of these runs hold about 5.5
minutes twice. The script now counts only the runs below it, and the run of
60c7ee9 then sums to about 193 minutes.

The power row added the power bench, one run at tt of about 40 s of
transient and about 75 s of the flow's synthesis, placement and clock tree
on one core. The clean-clone runs of commits 369765b and 4913afd ended with
SIGNOFF PASS for both configurations, all four planted faults caught and
every figure equal, in 44 and 41 minutes. They ran on a slower machine: a
freq deck at tt alone took 29 s there for the 4358 time points that took
13 s on the machine of 60c7ee9, and under the full load of the sign-off
every bench took 1.2 to 2.1 times as long as the same bench of 60c7ee9 with
the same time points. The run of 4913afd sums to 296.8 minutes, over the
200 aimed at. Without the power bench the same runs sum to 294.6 minutes
against 193 for the same work at 60c7ee9, so on that machine the sign-off
with the power bench would sum to about 195 minutes. That figure is
derived from the two runs, not measured. Its system run at ff_cold took
28.5 minutes, the rows ended at 35.5 minutes and the faults took 3.4
minutes after them.

4 Table
-------

The following table gives every run of the clean-clone sign-off of commit
4913afd: its
start after the first run, its wall time and its transient time points
(a dash where the run printed none).

.. include:: ci_time_table.rst
