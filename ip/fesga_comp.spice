* ----------------------------------------------------------------------------
* fesga_comp.spice
* Two-stage continuous-time threshold comparator
* ----------------------------------------------------------------------------

.subckt fesga_comp vdd vss inp inn ibias out en en_b

* ---------------------------------------------------------------- input stage
xmt    tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=40  l=1    as=11.6  ad=11.6  ps=80.58 pd=80.58
xmp1   d1     inp    tail tail sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  as=11.6  ad=11.6  ps=80.58 pd=80.58
xmp2   o1     inn    tail tail sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  as=11.6  ad=11.6  ps=80.58 pd=80.58
xmn1   d1     d1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58 $ lvt, far less flicker and more pair headroom
xmn2   o1     d1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58

* ---------------------------------------------------------------- output stage
xmcs   out    o1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5  as=2.784 ad=2.784 ps=19.78 pd=19.78 $ same flavour as the loads, 60 uA
xml    out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=1    as=6.96  ad=6.96  ps=48.58 pd=48.58

* ---------------------------------------------------------------- idle levels
xmoffo out    en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
xmoff1 o1     en_b   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

.ends fesga_comp
