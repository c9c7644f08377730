Shim time reversals fail the cosimulated benches
================================================

On the extracted core the tdc bench at tt failed after 22 minutes with
"cosim: ngspice failed", and the system bench after 34 minutes. Both records
were whole. Their logs held 428 and 664 lines "Error: time reversal (a->b) in
Icarus Shim VPI!", and the bench treated every line holding "error" as a
failure. The lines come from steps that ngspice shortens after the
controller has run ahead to an output event. The shim then waits until
ngspice catches up, so the controller's next inputs arrive a few picoseconds
late. No back-step in either log exceeded 8.8 ps, against a 25 ns half
period of the clock.

benches/cosim.py now reads every reversal line, prints their number and
the largest back-step (shim_reversals, shim_reversal_max_ps), and fails on a
back-step over 100 ps, on an unread reversal line or on any other error.
Read again from the same records, the tdc bench gives a -0.87 % gain error
and the system bench a count of 37 at tt on the extracted core.
