* ----------------------------------------------------------------------------
* fesga_vtoi.spice
* Gauge voltage-to-current converter
* ----------------------------------------------------------------------------

.include fesga_opamp.spice

.subckt fesga_vtoi vdd vss en chop nbias vref_g g_sense g_force idrain

xamp  vdd vss en chop vref_g g_sense gate nbias fesga_opamp

* follower
xmf   idrain gate g_force vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=24
+ as=3.77 ad=3.48 ps=33.54 pd=30.96

* ---------------------------------------------------------------- current limit
* The limit senses the oscillator's mirror input rather than a replica of the
* follower. A replica would return its current to the gauge past the mirror,
* and no replica narrower than 7 um shares the follower's model bin.

* sense and sink
xms   lim idrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4    $ one tenth of the mirror input, one of its 16 um fingers, same model bin
+ as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrs  lim ref_gate sink vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.75 nf=8    $ four times xmq
+ as=11.6 ad=9.28 ps=82.9 pd=66.32
xrs   sink sink_foot vss sky130_fd_pr__res_high_po w=0.35 l=22.3  $ ceiling about 9.5 x 0.4 V over this unit

* gate pull-down
xmc   gate lim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2    $ sinks the op-amp's whole output current (xm6) at a low lim
+ as=2.32 ad=1.16 ps=17.16 pd=8.58
xclim lim gate sky130_fd_pr__cap_mim_m3_1 w=17 l=17    $ splits the poles of the limit loop, twice the first cut's for the larger mirror
xclv  lim vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28     $ keeps the loop slower than the mirror input, whose gate area grew four times

* ---------------------------------------------------------------- ceiling reference
* An OTA and an NMOS follower hold vref_g across four resistor units. The sink
* repeats the follower at four times its width over one unit, so the ceiling
* follows the resistor alone and not the transistor corner or temperature.

* tail bias
xmbn  ref_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2    $ one eighth of the bias diode
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbp  ref_bias ref_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt   ref_tail ref_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, n-well on the common source
xm1   ref_diode vref_g ref_tail ref_tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2   ref_gate ref_top ref_tail ref_tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* mirror load
xm3   ref_diode ref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4   ref_gate ref_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcref ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* follower and resistor units
xmq   vdd ref_gate ref_top vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 nf=2
+ as=4.64 ad=2.32 ps=33.16 pd=16.58
xrq1  ref_top rq1 vss sky130_fd_pr__res_high_po w=0.35 l=21
xrq2  rq1 rq2 vss sky130_fd_pr__res_high_po w=0.35 l=21
xrq3  rq2 rq3 vss sky130_fd_pr__res_high_po w=0.35 l=21
xrq4  rq3 ref_foot vss sky130_fd_pr__res_high_po w=0.35 l=21

* power-down
* ref_gate idles high with both resistor feet open, so the ceiling starts
* high and the limit cannot hold the follower off while the OTA settles.
xpur  ref_gate en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xswq  ref_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xsws  sink_foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4    $ four times xswq, as the sink
+ as=1.74 ad=1.16 ps=13.74 pd=9.16

cw_gate  gate    vss 20f    $ wire load, estimate
cw_force g_force vss 50f    $ wire load, estimate
cw_sense g_sense vss 30f    $ wire load, estimate
cw_drain idrain  vss 30f    $ wire load, estimate
cw_lim   lim     vss 10f    $ wire load, estimate
cw_rgate ref_gate vss 10f   $ wire load, estimate
cw_rtop  ref_top vss 10f    $ wire load, estimate

.ends fesga_vtoi
