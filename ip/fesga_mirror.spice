* ----------------------------------------------------------------------------
* fesga_mirror.spice
* Wide-swing cascoded gauge current mirror
* ----------------------------------------------------------------------------

* The input and the legs are drawn as 16 um fingers 4 um long. Their flicker
* noise set the count's noise once the op-amp and comparators were chopped,
* and twice the width and length of the first cut quarter it in power at the
* same overdrive, so the ss_cold headroom stays.

.subckt fesga_mirror vdd vss en idrain capa capb iramp

* ---------------------------------------------------------------- input
xmin   nin    idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 as=46.4 ad=46.4 ps=320.58 pd=320.58 $ l=4 for matching and low flicker noise, 10 fingers
xmcin  idrain pcas   nin vdd sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W/L of 80 keeps the cascode overdrive small

* ---------------------------------------------------------------- timing capacitor legs, k = 1/2
xma    na     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ half the input, its flicker noise acts on one half period
xmca   capa   pcas   na  vdd sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5 as=5.8  ad=5.8  ps=40.58 pd=40.58
xmb    nb     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ as xma
xmcb   capb   pcas   nb  vdd sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5 as=5.8  ad=5.8  ps=40.58 pd=40.58

* ---------------------------------------------------------------- interpolator ramp leg, 0.3 I_g
xmr    nr     idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48  l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ same unit as the input, so the ratio holds
xmcr   iramp  pcas   nr  vdd sky130_fd_pr__pfet_01v8_lvt w=12  l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* ---------------------------------------------------------------- cascode bias
* The quarter-strength device sets the drain of every mirror device about
* 1.2 overdrives below vdd and tracks the cascodes' body effect.
xmbi   nbias  idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same unit as the input, one tenth of its current
xmnd   nbias  nbias  vss vss sky130_fd_pr__nfet_01v8     w=4   l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58 $ returns the bias leg to the cascode line, 1:1, long for its flicker noise on pcas
xmns   pcas   nbias  vss vss sky130_fd_pr__nfet_01v8     w=4   l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58 $ as xmnd
xmq    nq     pcas   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=4 as=1.16 ad=1.16 ps=8.58  pd=8.58 $ quarter strength, so pcas sits below the mirror gates
xmcq   pcas   pcas   nq  vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=0.5 as=1.16 ad=1.16 ps=8.58  pd=8.58

* ---------------------------------------------------------------- power-down
xmoff  idrain en     vdd vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends fesga_mirror
