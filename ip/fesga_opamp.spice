* ----------------------------------------------------------------------------
* fesga_opamp.spice
* Two-stage Miller op-amp
* ----------------------------------------------------------------------------

.subckt fesga_opamp vdd vss en chop inp inn out nbias

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58

* power-down
xpup  pbias en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff  out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* pmos bias
xmbn  pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2    $ same unit as the bias diode, 1:1
+ as=2.32 ad=1.16 ps=17.16 pd=8.58
xmbp  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ as=4.35 ad=2.9 ps=31.74 pd=21.16

* tail
xmt   tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8    $ twice xmbp
+ as=7.25 ad=5.8 ps=52.9 pd=42.32

* input pair, n-well on the common source
xm1   da inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8    $ gate area for offset and flicker noise
+ as=7.25 ad=5.8 ps=52.9 pd=42.32
xm2   o1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8
+ as=7.25 ad=5.8 ps=52.9 pd=42.32

* mirror load
xm3   da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2    $ lvt keeps da low under the 0.4 V input
+ as=2.9 ad=1.45 ps=21.16 pd=10.58
xm4   o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2
+ as=2.9 ad=1.45 ps=21.16 pd=10.58

* second stage
xm5   out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4    $ twice xm4 for twice its current, no systematic offset
+ as=4.35 ad=2.9 ps=31.74 pd=21.16
xm6   out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8    $ equal to the tail
+ as=7.25 ad=5.8 ps=52.9 pd=42.32

* miller compensation
xrz   out cz vss sky130_fd_pr__res_high_po w=0.35 l=6    $ nulling resistor, moves the zero out of the right half plane
xcc   cz o1 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

cw_o1  o1  vss 10f    $ wire load, estimate
cw_out out vss 20f    $ wire load, estimate

.ends fesga_opamp
