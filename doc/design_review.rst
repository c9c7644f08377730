.. ----------------------------------------------------------------------------
.. design_review.rst
.. Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=====================
FESGA design review
=====================

1 Findings
==========

The plan was reviewed twice before design work, by reading and by arithmetic,
and the first cut was reviewed once its blocks met every schematic row.
Findings 1 to 9 come from the first review of the plan and 10 to 17 from the
review of the first cut. Findings 18 to 20 come from the second review of the
plan, and 21 to 23 were met in the first-cut runs of the blocks. Findings 24
to 28 were met in the runs of the drawn core, the model and the controller,
and 29 and 30 come from the review of the sign-off cost and the chopping
plan. Findings 31 to 35 come from the review of the plan for chopping
restarted at every boundary (FESGA design review of the plan, findings 18
to 22). Findings 36 to 40 were met in the runs of the chopped comparators,
the larger mirror and the redrawn core, and 41 in the power bench of the
whole IP. Each finding was worked through a concrete case. The tables give the
failing case, its severity, the fix now in the design, and the run or test
that covers it in this project. Where the cover does not exist yet, the row says so and the item
stands in signoff/pending.

1.1 Plan review
---------------

The first review of the plan found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The system bench stepped the gauge from the synchronised up_down, so each
       half lost about two cycles at two frequencies and the count fell to 20
       to 25 against a minimum of 26.
     - serious
     - The bench steps the gauge from act_clk itself, in the phase that up_down
       takes after reset.
     - system bench (benches/system.py), rows system_tt and system_corners.
   * - 2
     - Whole-cycle counting aliases with the actuation. At an exact odd ratio
       f0 / f_res = 2325 the zero-field count is about one count per period.
     - serious
     - fesga_tdc measures the phase at every change of direction and the
       controller adds x_k * dw_k.
     - tests/test_ctrl.py (odd ratio with and without the correction), system
       bench. The model bench is not built yet (pending).
   * - 3
     - A gauge with the poly temperature coefficient is 4.24 kOhm at 125 C and
       3.88 kOhm at -40 C, so freq_4k fails at both ends.
     - serious
     - benches/gauge.spice is exact at every temperature and prints its value.
     - freq, slope and vtoi_loop at every corner.
   * - 4
     - The kit's standard PMOS needs 1.27 V at ss and -40 C, so the mirror
       input and the input pairs run out of headroom at 1.62 V.
     - serious
     - pfet_01v8_lvt in every PMOS signal and mirror path, input-pair n-wells
       on their common source, plain tails.
     - freq bench margins at ss_cold, startup and system at ss_cold.
   * - 5
     - The MIM edge term moves the cap corners by +12.6 % and -11.8 % on 20 um
       units, which eats the frequency window.
     - serious
     - Units of at least 25 um square, t_d at most 3.0 ns at ss_hot.
     - freq at ss_hot and ff_cold, comparator bench (benches/comp.sp).
   * - 6
     - A 40 uA comparator tail gives about 15 ps of period jitter and 1.8
       counts rms in 1 s.
     - serious
     - Comparator tails near 100 uA, jitter at most 6 ps and 8.6 kHz noise at
       most 20 nV/rtHz in the budget.
     - comparator bench noise estimate. The model's jitter replay is not built
       yet (pending).
   * - 7
     - The lowest slope is at ss with cap low, which no corner held.
     - minor
     - Corner ss_hot_rclow.
     - slope and vtoi_pm at ss_hot_rclow, crossing runs of ``make crossings``
       recorded in the datasheet.
   * - 8
     - An open gauge stops osc_out and hangs the controller; a shorted gauge
       runs the oscillator far above 40 MHz.
     - minor
     - Watchdog of 4096 clocks, osc_dead clocked by act_clk, op-amp output
       clamp.
     - tests/test_ctrl.py (no act_clk, no clk), rows short_current and
       short_osc, and open and shorted gauge runs of the system bench on the
       first cut, recorded in the datasheet.
   * - 9
     - With en low the NAND latch has no defined state and osc_out idles near
       mid-rail.
     - minor
     - en forces the latch to charge capacitor A first, capacitors held
       discharged, osc_out low.
     - startup bench from a transient with en low, at every corner.

1.2 Review of the first cut
---------------------------

The review of the first cut read its netlists, benches and waveforms, ran the
gauge current path in .noise, ran the controller at act_clk phases that its
tests did not use, and took the chopped comparator proposed for its noise
through one more review. It found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 10
     - The comparators' 250 to 335 nV/rtHz at 8.6 kHz move the threshold by a
       fractional frequency noise of about 4.8e-7/rtHz, which the count
       demodulates to about 6 counts rms in 1 s. The gauge current path adds
       about 2 counts. The budget is 0.7 counts.
     - serious
     - A noise bench prints every share and the sum in counts rms, an
       estimate. The comparator loads moved to lvt devices at unchanged
       sizes, which lowers its noise about fourfold with no row lost. The
       sum stays about four times over the budget.
     - benches/noise.sp at every corner, doc/notes/comparator_noise.rst. The
       model's count_noise_rms waits for the model (pending).
   * - 11
     - Chopping each comparator once per own ramp makes the periods alternate
       between T + d and T - d. At an odd f0 / (2 f_res) every boundary meets
       the same parity with alternating weight, 97 counts for 5 mV of offset
       difference.
     - serious
     - Chopping is deferred. A chopped design must put every boundary on a
       completed chop pair.
     - No run, because no chopped comparator is built.
   * - 12
     - Reference sources of 10 kOhm add 12.9 nV/rtHz each on vref_g and vth,
       nearly the whole noise budget, and comparator kick-back on vth moves
       the threshold.
     - serious
     - Every bench feeds vref_g and vth through 1 kOhm, and the datasheet
       states the source resistance and noise that the references need.
     - Every bench, benches/noise.sp lists both references.
   * - 13
     - A chopped comparator's exclusive-or, input switches and wait for the
       exchange add 0.8 to 1.5 ns a half, which takes ss_hot from 17.75 MHz
       to under 17 MHz.
     - serious
     - Deferred with chopping. The discharge switch of a chopped design opens
       on the latch edge and closes after the chop state has toggled.
     - freq_4k on the extracted core at ss_hot keeps the margin measured.
   * - 14
     - The planned cancellation test of a chopped comparator would pass a
       chopper that does nothing, because 5 mV in one threshold moves the
       frequency by 0.56 % and not 1 %.
     - minor
     - Deferred with chopping. The test source sits between a switch and its
       gate, with a 0.06 % bar and periods taken in pairs.
     - No run, because no chopped comparator is built.
   * - 15
     - The act_clk synchroniser resets to 0. With act_clk high at reset
       release the edge detector saw a rise that never happened, vf toggled
       early as a runt pulse and up_down took the opposite phase.
     - serious
     - The edge detector acts only once the synchroniser has been filled
       since reset. The system bench releases reset with act_clk high and
       refuses a release whose next rise lands while the synchronisers fill.
     - tests/cases/ctrl_cases.csv, cases release_act_high and
       release_act_low; tests/test_cosim.py; system bench at every corner.
   * - 16
     - The pending list held the tt crossing with high and low passives as a
       limit of signoff, but a configuration that includes the sign-off
       configuration and adds such a corner runs under signoff sim.
     - minor
     - benches/crossings.toml adds the crossing corners, and
       ``make crossings`` runs each block's shortest bench there.
     - make crossings, recorded in the datasheet.
   * - 17
     - The bench gauge is a behavioural source that makes no noise, so a
       noise run leaves out its 8.1 nV/rtHz.
     - minor
     - The noise bench uses a plain 4 kOhm resistor for the gauge.
     - benches/noise.sp.

1.3 Second plan review and first-cut runs
-----------------------------------------

The second review of the plan and the first-cut runs of the blocks found the
following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 18
     - Two interpolator channels that alternate always meet opposite signs of
       dw_k, so their offset difference is demodulated as signal (134 counts
       for one step in a 1 s window).
     - serious
     - Three channels in rotation, so each channel meets both signs equally
       often.
     - benches/tdc.py measures the channels' offsets at every corner (spread
       0.0015 to 0.0060 of a period), and tests/test_ctrl.py runs the
       rotation. The model's offset run with unequal channels is not built yet
       (pending).
   * - 19
     - No bench measured the interpolator, so a 5 % gain error would pass every
       row and miss the offset row by 3.8 counts rms.
     - serious
     - A transfer bench of fesga_tdc over a swept act_clk phase, with the
       calibration conversion. The calibration takes the difference of a
       one-period and a zero-length conversion, so fixed start and stop delays
       drop out.
     - benches/tdc.py at every corner, stretch row tdc_gain: calibrated gain
       within 0.73 % of the fitted transfer, residual at most 1 code. The
       single 8-bit calibration misses the 0.7 % stretch limit at ss_cold and
       ff_cold (pending). Feeding the transfer to the model waits for the
       model (pending).
   * - 20
     - Eight SAR steps clocked by osc_out do not fit in a 500 ns half at
       ss_hot (about eight edges), and a shared comparator is still busy at
       the next boundary.
     - serious
     - Each channel has its own comparator, and its conversion may run past
       the next boundary until its own next ramp, three boundaries later. The
       result is latched after the closing conversion.
     - system bench at every corner (row system_corners, 34 counts at
       ss_hot), controller cases with act_clk down to 420 ns.
   * - 21
     - The comparator's input-referred noise at 8.6 kHz is 250 to 335 nV/rtHz
       against the 20 nV/rtHz budget, mostly flicker noise of its NMOS load.
     - serious
     - Longer loads lower the noise but push t_d past 3 ns at ss_hot. The
       chopped comparator proposed next was reviewed and deferred (findings 10,
       11 and 13).
     - benches/comp.sp and benches/noise.sp (.noise estimates).
   * - 22
     - At an exact odd ratio and a constant frequency the 8-bit codes repeat
       at every boundary, and the residue grows by about 0.005 counts a
       period, tens of counts over 1 s.
     - serious
     - None in the controller. Drift of 2e-6 a period spreads the phases and
       leaves 0.13 counts after 400 periods.
     - tb/tb_fesga_ctrl.sv with 400 periods, run by hand. The model's
       offset run must show it (pending).
   * - 23
     - The follower current limit followed the bias current, so a shorted
       gauge drew 166 to 311 uA over the corners, and the oscillator could
       leave the 40 MHz the controller is timed for.
     - minor
     - The limit senses the mirror input and compares it with a sink set by
       vref_g over res_high_po units, so the ceiling follows the resistor
       alone. It lies at 133 to 179 uA over the corners.
     - benches/vtoi_short.sp at every corner, rows short_current and
       short_osc (38.9 MHz at most).

1.4 Drawn core runs
-------------------

The runs of the whole circuit on the extracted core found the following
faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 24
     - The Icarus shim prints "Error: time reversal" whenever ngspice shortens
       a step after the controller has run ahead, 200 to 800 times a run, and
       the cosimulated benches failed on every one of those lines.
     - serious
     - The back-steps (at most 8.8 ps) are read, counted and printed, and only
       a back-step over 100 ps, an unread reversal line or any other error
       fails the bench (doc/notes/cosim_time_reversal.rst).
     - tests/test_cosim.py, and shim_reversals and shim_reversal_max_ps
       printed by the system and tdc benches at every corner.
   * - 25
     - The CPU time of the longest run: one system run on the extracted core
       takes 34 minutes at tt and over 45 minutes at ff_cold beside the other
       benches, so the sign-off run cannot end within 30 minutes on 8 cores.
     - minor
     - Block records shortened to what settles at every corner, and the
       system bench's time-out raised to 80 minutes. A looser reltol moved
       the period by 0.5 % and was not taken. Later the cosim deck took
       KLU, the block decks tmax 1 ns with trtol 1, and the system record
       lost 1.9 us before its first result (doc/notes/ci_time.rst).
     - The CI log and the table of doc/notes/ci_time.rst. The clean-clone
       run of commit d48e4d5 took 22.3 minutes.

1.5 Model and controller sign-off
---------------------------------

The runs of the model, the logic bench and the controller's flow found the
following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 26
     - The tdc bench's 24-boundary sweep takes about 22 minutes a corner, too
       long to repeat inside the model bench beside the system runs.
     - minor
     - The model bench sweeps 12 boundaries at an act_clk period of a whole
       number of oscillator periods plus one twelfth, taken from its own
       frequency run, and carries the interpolator rows. The 24-boundary
       sweep runs outside CI.
     - The model bench at every corner of the sign-off run.
   * - 27
     - At an exact odd ratio f0 / f_res and constant temperature, without
       jitter, the model reads a zero-field count of -73 at tt and 34 to 56
       at ss_cold and ss_hot, because the phases stand still and the
       channels' calibration errors add up.
     - serious
     - None yet. White jitter leaves -7 to +3 counts, and with the 10 C
       ramp of the offset row the count stays within +-1. A calibration that averages
       several one-period ramps, or a dither of the act_clk phase, is the
       next step.
     - odd_ratio_quiet_count, odd_ratio_count and odd_ratio_drift_count of
       the model bench, listed in signoff/pending as interpolator-residue.
   * - 28
     - With the planted current-limit fault the oscillator's frequency under
       the limit loop no longer matches the frequency run, and the model
       bench's sweep stops on too narrow a phase span, so the sensitivity
       row reads as not measured rather than low.
     - minor
     - The sensitivity row comes from the model_sine bench, which runs the
       oscillator at 3.96, 4.00 and 4.04 kOhm and the noise deck at the
       corner and replays the window with an exact interpolator, so no
       sweep stands between the fault and the count.
     - The fault vtoi_limit_sense of signoff/fesga.toml in the sign-off
       run.

1.6 Review of the sign-off cost and the chopping plan
-----------------------------------------------------

The review of the plan for the sign-off cost, the interpolator offset and
chopping found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 29
     - The interpolator comparator's offset sigma of about 25 mV is 15 to
       20 codes. Four sigma each side of a 150 to 200-code period exceeds
       255 codes, and with the 16-code pedestal zero-length conversions
       clipped at code 0, so the calibrated gain erred by -13.0 to +4.7 %
       under mismatch.
     - minor
     - A static PMOS preamplifier ahead of the strong-arm latch brings the
       sigma to 5.2 mV at tt, and the pedestal grows to 28 codes. Under
       mismatch every zero code now lies between 22 and 33, and the gain
       errors lie between -1.08 and +0.61 %, five channels of thirty just
       outside +-1 % (doc/notes/tdc_comparator_offset.rst, three attempts).
     - make tdc-mismatch (ten fixed-seed samples at tt), listed in
       signoff/pending as tdc-comparator-offset.
   * - 30
     - Smaller points of the chopping plan: chop must be 0 while en is low,
       a calibration in a toggled state must wait for the op-amp loop, the
       current limit's sense device must follow the mirror input's size and
       bin, and even ideal chopping leaves about 22 nV/rtHz at tt. The
       step-control rule must judge a period, t_d or a crossing time, never
       an integer count or t_start_ns, at ff_cold as well as at tt.
     - minor
     - The step-control rule stands as stated in
       doc/notes/step_control.rst. fesga_opamp forces state 0 while en is
       low, and the interpolator calibrates before the first toggle of a
       window (finding 34). The sense device and the mirror's size are not
       changed yet.
     - The convergence table of doc/notes/step_control.rst, the logic
       bench's chop cases. noise-budget stands in signoff/pending.

1.7 Review of the chopping plan
-------------------------------

The review of the plan for chopping restarted at every boundary found the
following faults. The op-amp, the controller and the comparators are built
to it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 31
     - Swapping the op-amp's inputs and its pair's drains only exchanges xm1
       and xm2. The load (xm3, xm4) stays after the switches, so its offset
       and flicker keep their sign at baseband, about 35 of the 53 nV/rtHz
       share. A noise bench that moved the whole op-amp share to the chop
       frequency would report the budget met.
     - serious
     - fesga_opamp chops its first stage whole: the inputs, the drains of
       the pair and the diode side of the load swap together. The noise
       bench moves only xm1 to xm4 to f_ch +- f_res, adds the unchopped
       tail of each half, and takes every other device at 8.6 kHz.
     - The noise bench's per-device shares at every corner, chopped
       (amp_nv_estimate) and not (amp_unchopped_nv_estimate).
   * - 32
     - With act_clk at 2 MHz each half of the system bench holds 8 to 12
       edges, so with M = 32 chop would stay 0 in every counted half, and
       the system rows would pass a loop that reverses in state 1. A freq
       deck held in one state reads f (1 +- e), not the mean.
     - serious
     - M (CHOP_EDGES) is a parameter of fesga_ctrl. The system bench runs
       M = 2, one pair in every half, and fails if a counted half has no
       toggle. freq and slope toggle chop once and take the mean of both
       states, and the model replays the bench's own pattern.
     - system_tt, system_corners and model_agreement at M = 2
       (chop_pairs_min), freq and slope at every corner.
   * - 33
     - A comparator chopped by its inputs and an XOR falls from near the
       tail in state 1 and adds the XOR's delay, about 0.6 to 0.9 ns on the
       extracted 2.48 ns at ss_cold, so about 3.3 ns against 3.0 ns.
     - serious
     - Chop each comparator's first stage whole, so its output keeps one
       edge polarity, and judge core_delay in both states.
     - Rows core_delay_chop0 and core_delay_chop1 of signoff/fesga_core.toml
       on the extracted core at every corner (section 1.8, finding 36).
   * - 34
     - Each boundary's ramp lies in the last period of a half, which runs
       in one chop state. A gain calibrated on the mean period reads x (1
       -+ e), about 86 counts at an exact odd ratio for e = 1 %.
     - serious
     - chop is 0 through calibration, ARM_WAIT and FIRST_WAIT and in the
       last edges of every half, so every ramp and every calibration runs
       in state 0.
     - The logic bench checks in every case that no ramp and no
       calibration sees chop high. The model's odd-ratio figures include
       the pattern.
   * - 35
     - Restarting chop at the registered act_clk fall lets each half begin
       in the state that ended the last one. Where the half holds 0 to 2
       edges more than a multiple of 2 M, every half starts in one state
       and ends in the other, and the up and down counts differ by 2 e,
       about 172 counts at e = 1 %.
     - serious
     - The number of pairs is fixed at the window's first boundary from the
       shorter of the two halves that end there, less one thirty-second
       and four edges. chop restarts at 0 at every boundary, toggles every
       M edges for those pairs and holds 0 through the next boundary.
     - Logic cases chop_edges_1152 to 1154 and 1184 (e = 1 %, result 0),
       the model's chop_multiple_count figures, tests/test_model.py (the
       broken rule gives about 170 counts, the built one 0), and the
       replay against fesga_ctrl in Icarus with the chopped oscillator.

1.8 Chopped comparators, larger mirror and redrawn core
-------------------------------------------------------

The runs of the chopped comparators, the mirror at four times its gate area
and the redrawn core met the following faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 36
     - The output chopper passed o1 to the output device through nfet_01v8
       switches. At ss_cold they carry o1 only to 0.76 V, 40 mV above the
       load diode's trip level, and the extracted core's t_d reached
       4.53 ns against 3.0 ns.
     - serious
     - Each first-stage drain has its own output device, picked by a switch
       in its source at vss. The input and load-gate switches and the
       latch's phi pull-ups grew to 4 um.
     - core_delay, core_delay_chop0 and core_delay_chop1 on the extracted
       core at every corner.
   * - 37
     - The mirror input's gate capacitance grew four times, so its pole came
       down, and the current limit rang at about 23 MHz with the gauge
       shorted, 20 to 40 uA peak to peak after 1.2 us at ss_hot_rclow.
     - serious
     - Both limit loop capacitors doubled (xclim 17 x 17 um, xclv
       28 x 28 um).
     - short_ripple_ua of the vtoi_short bench is printed at every corner
       and gates nothing. short_current and short_osc are rows.
   * - 38
     - The limit's sense device xms kept the first-cut length while the
       mirror input moved to fingers 4 um long, so the ceiling would
       follow a different model bin (finding 24 of the plan review).
     - minor
     - xms is one 16 um by 4 um finger of the mirror, one tenth of
       the input, and the fault patch vtoi_limit_sense.patch follows it.
     - short_current at every corner, and the fault vtoi_limit_sense,
       which must fail sensitivity.
   * - 39
     - At the mirror's new size its input and timing legs give 14 to
       16 nV/rtHz at vref_g, mostly channel thermal noise. Longer units
       (5 and 6 um, and 6 um fingers 6 um long) lowered the schematic count
       at ss_hot_rclow by 3 to 4 % only, and a shorter one raised it.
     - minor
     - None. The mirror stays at 4 um length, and the count's noise
       estimate stands at 0.77 to 1.03 counts rms in signoff/pending.
     - The noise bench's shares at every corner.
   * - 40
     - Comparator loads at four times their area (16/1 um) lowered the
       chopped comparator share by about 13 % in the schematic at
       ss_hot_rclow, but took the schematic t_d at ss_cold from 2.56 to
       2.95 ns, before any wiring.
     - minor
     - None. The loads stay at 8/0.5 um.
     - doc/notes/noise_chopped_comparators.rst.

1.9 Power of the whole IP
-------------------------

The power bench of the whole IP met the following fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 41
     - fesga_ctrl's 642 ungated flip-flops and clkbuf_16 tree took 2.495 mW
       at tt.
     - serious
     - Clock gates, a small tree, channel-powered preamplifiers.
     - power row, doc/notes/ctrl_clock_power.rst.
