* ----------------------------------------------------------------------------
* fesga_bias.spice
* Constant-gm reference for the op-amp
* ----------------------------------------------------------------------------

.subckt fesga_bias vdd vss en nbias

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos mirror
xmp1  nbias ptop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4    $ l=1 for output resistance against vdd
+ as=4.35 ad=2.9 ps=31.74 pd=21.16
xmp2  ptop ptop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ as=4.35 ad=2.9 ps=31.74 pd=21.16

* nmos pair, ratio 4
xmn1  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2    $ same unit as the op-amp's bias diode
+ as=2.32 ad=1.16 ps=17.16 pd=8.58
xmn2  ptop nbias deg vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8    $ four units of xmn1, the ratio K of the pair
+ as=5.8 ad=4.64 ps=42.32 pd=33.86
xrdeg deg vss vss sky130_fd_pr__res_high_po w=0.35 l=7    $ sets gm, so the op-amp tracks it

* start-up
xsu1  kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20    $ weak pull-up, under 1 uA
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xsu2  kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5    $ overpowers xsu1 once nbias is up
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xsu3  ptop kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5    $ small, off in normal operation
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* power-down
xpdn  nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdk  kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdp  ptop en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

cw_nbias nbias vss 20f    $ wire load, estimate
cw_ptop  ptop  vss 10f    $ wire load, estimate

.ends fesga_bias
