* ----------------------------------------------------------------------------
* fesga_mirror.spice
* Wide-swing cascoded gauge current mirror
* ----------------------------------------------------------------------------

.subckt fesga_mirror vdd vss en idrain capa capb iramp

* ---------------------------------------------------------------- input
xmin   nin    idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2   as=23.2 ad=23.2 ps=160.58 pd=160.58 $ l=2 for matching and low flicker noise
xmcin  idrain pcas   nin vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W/L of 80 keeps the cascode overdrive small

* ---------------------------------------------------------------- timing capacitor legs, k = 1/2
xma    na     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2   as=11.6 ad=11.6 ps=80.58 pd=80.58
xmca   capa   pcas   na  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8  ad=5.8  ps=40.58 pd=40.58
xmb    nb     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2   as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcb   capb   pcas   nb  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8  ad=5.8  ps=40.58 pd=40.58

* ---------------------------------------------------------------- interpolator ramp leg, 0.3 I_g
xmr    nr     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2   as=6.96 ad=6.96 ps=48.58 pd=48.58
xmcr   iramp  pcas   nr  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* ---------------------------------------------------------------- cascode bias
* The quarter-strength device sets the drain of every mirror device about
* 1.2 overdrives below vdd and tracks the cascodes' body effect.
xmbi   nbias  idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=2   as=2.32 ad=2.32 ps=16.58 pd=16.58
xmnd   nbias  nbias  vss vss sky130_fd_pr__nfet_01v8     w=2  l=2   as=0.58 ad=0.58 ps=4.58  pd=4.58 $ returns the bias leg to the cascode line, 1:1
xmns   pcas   nbias  vss vss sky130_fd_pr__nfet_01v8     w=2  l=2   as=0.58 ad=0.58 ps=4.58  pd=4.58
xmq    nq     pcas   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=4   as=1.16 ad=1.16 ps=8.58  pd=8.58 $ quarter strength, so pcas sits below the mirror gates
xmcq   pcas   pcas   nq  vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 as=1.16 ad=1.16 ps=8.58  pd=8.58

* ---------------------------------------------------------------- power-down
xmoff  idrain en     vdd vdd sky130_fd_pr__pfet_01v8     w=1  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends fesga_mirror
