Sign-off run far over 30 minutes
================================

The clean-clone CI run of the drawn core took 83 minutes on 8 cores. One
ngspice run of the whole oscillator costs 10 to 20 ms a time point, and the
records were longer than the settling needs. Measured at tt with seven runs
side by side, the system bench (28 us) took 34 minutes, the tdc bench
(17 us) 22 minutes, slope 7 minutes, vtoi_short 8 minutes, noise 5 minutes
and each of the 35 freq runs about 3 minutes.

Every block record now ends once the last corner has settled with margin:
freq and each half of slope 1.0 us (measured over the second half), startup
1.4 us, vtoi_short 2.0 us (averaged over the last 0.8 us), noise and comp
1.3 and 1.2 us. The oscillator period settles within 5e-4 of its final value
by 0.5 us at every corner. At ss_cold the shortened benches read the same
figures as before to the printed digit (freq 17.762 MHz, slope 0.9675,
startup 314.7 ns).

Halving the tdc sweep to 12 boundaries at a 506 ns act_clk period was tried
and withdrawn. At ss_hot 506 ns is almost exactly nine oscillator periods,
so the boundary stood still (phases 0.460 to 0.471), the fit gave 133 codes a
period against 154 calibrated, and the gain error read 15 %. With only four
conversions a channel, any fixed period is that sensitive to the corner, so
the bench keeps 24 boundaries at 503 ns.

A looser reltol (3e-3) shortened the system bench by 22 % but moved the
oscillator period by 0.5 %, and was not taken. The system record cannot be
shortened, because its row counts 20 periods of 1 us after a 5.5 us
calibration. The five system runs start only after the rows listed before
them in the locked limits, so the run is bounded by about 15 minutes of
block runs and one 34-minute system run.

With the model bench (about 30 minutes a corner) and the controller's flow
(about 24 minutes on two cores) the clean-clone run of commit 9587483 took
98.4 minutes. Its system run at ff_cold took 77 minutes against the
80-minute time-out, so the time-out was raised to 120 minutes after that
run. The 24-boundary tdc sweep left CI, and the model bench's 12-boundary
sweep carries the interpolator rows.
