* ----------------------------------------------------------------------------
* fesga_retime.spice
* Chop state of one comparator, taken while its capacitor is discharged
* ----------------------------------------------------------------------------

* A latch is transparent while phi and gate are both high, that is while the
* latch state holds this comparator's capacitor discharged. phi falls two gate
* delays before gate, so the latch closes before the ramp starts, and opens
* once the discharge switch is on. It is also transparent while en is low,
* so it starts from the chop pin's 0. ph0 = not (state and en) keeps the
* comparator in state 0 while en is low.

.subckt fesga_retime vdd vss en chop phi gate ph0 ph1

* ---------------------------------------------------------------- latch enable
* m = not (phi and gate), open = not (m and en)
xpm1   m      phi    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ minimum, a small load on phi and gate
xpm2   m      gate   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpm1
xnm1   m      phi    nm   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpm1, two in series
xnm2   nm     gate   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xnm1
xpo1   open   m      vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ drives two transmission gates
xpo2   open   en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpo1
xno1   open   m      no   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpo1, two in series
xno2   no     en     vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xno1
xpob   open_b open   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ drives two transmission gates
xnob   open_b open   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ as xpob

* ---------------------------------------------------------------- latch
* The input gate passes chop while open, the feedback gate holds x after.
xpt    x      open_b chop vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ minimum, x drives two gates
xnt    x      open   chop vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ minimum
xpx    y      x      vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ minimum inverter
xnx    y      x      vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ minimum inverter
xpy    z      y      vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ minimum inverter
xny    z      y      vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ minimum inverter
xpf    x      open   z    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ minimum, feedback
xnf    x      open_b z    vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ minimum, feedback

* ---------------------------------------------------------------- switch phases
* ph0 = not (z and en), ph1 = not ph0. Each drives about 40 fF of switch gates.
xpp1   ph0    z      vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as the op-amp's phase gate
xpp2   ph0    en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpp1
xnp1   ph0    z      np   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpp1, two in series
xnp2   np     en     vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xnp1
xpi    ph1    ph0    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xpp1
xni    ph1    ph0    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ as xpi

.ends fesga_retime
