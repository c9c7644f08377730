* ----------------------------------------------------------------------------
* fesga_opamp.spice
* Two-stage Miller op-amp, first stage chopped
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

* ---------------------------------------------------------------- chopper phases
* ph0 = not (chop and en), so the stage sits in state 0 while en is low.
* The phases overlap by one gate delay as chop falls and leave a gap of one
* gate delay as it rises. Every switched node is capacitive and holds its
* voltage over the gap.
xcp1  ph0 chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ as the enable inverter, ph0 drives about 50 fF of switch gates
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp2  ph0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15       $ as xcp1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn1  ph0 chop cmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    $ twice the inverter's, two in series
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn2  cmid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      $ as xcn1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcip  ph1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      $ as the enable inverter, ph1 drives about 50 fF of switch gates
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xcin  ph1 ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15    $ as xcip
+ as=0.145 ad=0.145 ps=1.58 pd=1.58

* ---------------------------------------------------------------- input chopper
* State 0 gives xm1 inn and xm2 inp, state 1 the reverse.
xsi1  in_a ph0 inn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4    $ 45 to 165 Ohm in series with the gate, 0.8 to 1.8 nV/rtHz
+ as=2.61 ad=1.74 ps=19.74 pd=13.16
xsi2  in_b ph0 inp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4    $ as xsi1
+ as=2.61 ad=1.74 ps=19.74 pd=13.16
xsi3  in_a ph1 inp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4    $ as xsi1
+ as=2.61 ad=1.74 ps=19.74 pd=13.16
xsi4  in_b ph1 inn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4    $ as xsi1
+ as=2.61 ad=1.74 ps=19.74 pd=13.16

* ---------------------------------------------------------------- first stage
* The chopper moves the flicker noise of xm1 to xm4 to the chop frequency,
* where their thermal noise is left. The tail current and the pair's W/L
* set gm for it, and the long loads keep their own gm low.

* pmos bias
xmbn  pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2    $ same unit as the bias diode, 1:1
+ as=2.32 ad=1.16 ps=17.16 pd=8.58
xmbp  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ as=4.35 ad=2.9 ps=31.74 pd=21.16

* tail
xmt   tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=32    $ eight times xmbp, 88 uA at tt
+ as=24.65 ad=23.2 ps=179.86 pd=169.28

* input pair
* The n-wells are tied to vdd. The body effect lifts the tail by about
* 0.1 V, which the pair needs above the loads at ss_hot_rclow.
xm1   da in_a tail vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32    $ weak inversion for gm/Id
+ as=49.3 ad=46.4 ps=349.86 pd=329.28
xm2   db in_b tail vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32
+ as=49.3 ad=46.4 ps=349.86 pd=329.28

* mirror load
xm3   da lgate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8    $ strong inversion for low gm, lvt for the pair's headroom
+ as=5.8 ad=4.64 ps=42.9 pd=34.32
xm4   db lgate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8
+ as=5.8 ad=4.64 ps=42.9 pd=34.32

* ---------------------------------------------------------------- output chopper
* The drain on the inn side is the diode and the other one drives o1.
* Neither switch carries DC current, and the diode loop returns the noise of
* xsl1 and xsl2 to their own drain.
xsl1  lgate ph0 da vss sky130_fd_pr__nfet_01v8 w=4 l=0.15    $ 0.2 to 1.3 kOhm, its pole with the 1.4 pF of the load gates stays above 90 MHz
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xsl2  lgate ph1 db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15    $ as xsl1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xso1  o1 ph0 db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       $ minimum for charge and capacitance on o1, 0.8 to 8 kOhm in series with a current output
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xso2  o1 ph1 da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       $ as xso1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------------------------------------------------------- second stage
xm5   out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=16    $ twice xm4 for twice its current, no systematic offset
+ as=10.44 ad=9.28 ps=77.22 pd=68.64
xm6   out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=32    $ equal to the tail, or o1 falls to vss while out slews and out overshoots at enable
+ as=24.65 ad=23.2 ps=179.86 pd=169.28

* miller compensation
* gm of the pair sets the unity-gain frequency against xcc. The nulling
* resistor stays near 1/gm of xm5, because a larger one brings the zero
* below the crossing at ff_cold.
xrz   out cz vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xcc   cz o1 sky130_fd_pr__cap_mim_m3_1 w=72 l=72

cw_o1  o1  vss 10f    $ wire load, estimate
cw_out out vss 20f    $ wire load, estimate

.ends fesga_opamp
