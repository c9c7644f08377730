Controller path lowercased by ngspice
=====================================

In a clean clone under a folder whose name held capitals, the system bench
latched no result at any corner. ngspice lowercases the deck's text, the
quoted sim_args of the d_cosim model included, so the controller's
ctrl.vvp was looked for under the lowercased path and d_cosim ran with no
ports ("Unable to open input file", "mismatched XSPICE/co-simulator input
counts: 8/0"). The oscillator ran on while valid and done never rose.

benches/cosim.py now names ctrl.vvp relative to the run folder, in which
ngspice is started, so the path holds no capitals of the machine. A short
cosimulation in a folder named with capitals loads the controller again.
