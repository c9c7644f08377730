* ----------------------------------------------------------------------------
* fesga_comp.spice
* Two-stage continuous-time threshold comparator, first stage chopped
* ----------------------------------------------------------------------------

.subckt fesga_comp vdd vss inp inn ibias out en en_b ph0 ph1

* ---------------------------------------------------------------- input chopper
* State 0 gives xmp1 inp and xmp2 inn, state 1 the reverse. The phases come
* from fesga_retime and move only while this comparator's capacitor is held
* discharged, so no ramp sees a switch move. inp and inn stay under 0.5 V.
xsi1   g1     ph0    inp  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 0.15 to 0.35 kOhm with the 0.15 pF pair gate, under 50 ps
xsi2   g2     ph0    inn  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ as xsi1
xsi3   g2     ph1    inp  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ as xsi1
xsi4   g1     ph1    inn  vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ as xsi1

* ---------------------------------------------------------------- input stage
xmt    tail   ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=40  l=1    as=11.6  ad=11.6  ps=80.58 pd=80.58
xmp1   da     g1     tail tail sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  as=11.6  ad=11.6  ps=80.58 pd=80.58
xmp2   db     g2     tail tail sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  as=11.6  ad=11.6  ps=80.58 pd=80.58
xmn1   da     lg     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58 $ lvt, far less flicker and more pair headroom
xmn2   db     lg     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58

* ---------------------------------------------------------------- load chopper
* The drain on the inp side is the diode and the other one drives the output
* stage, so out keeps one edge polarity in both states. Neither switch
* carries DC current.
xsl1   lg     ph0    da   vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ under 0.9 kOhm at ss_cold, where the diode sits at 0.72 V, so the load follows within 0.1 ns
xsl2   lg     ph1    db   vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ as xsl1

* ---------------------------------------------------------------- output stage
* Each drain has its own output device, and a source switch picks the one of
* the state. A pass switch into one gate clipped it at vdd less an NMOS
* threshold, 0.76 V at ss_cold, just above the 0.72 V trip level, and the
* trip took 1.2 ns longer. The source switches sit at vss with the full gate
* drive, and da and db carry the same load in both states.
xmcs1  out    db     s1   vss  sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5  as=2.784 ad=2.784 ps=19.78 pd=19.78 $ same flavour as the loads, 60 uA
xmcs2  out    da     s2   vss  sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5  as=2.784 ad=2.784 ps=19.78 pd=19.78 $ as xmcs1
xss1   s1     ph0    vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 as=2.32  ad=2.32  ps=16.58 pd=16.58 $ under 0.2 kOhm, about 10 mV at 60 uA
xss2   s2     ph1    vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 as=2.32  ad=2.32  ps=16.58 pd=16.58 $ as xss1
xml    out    ibias  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=1    as=6.96  ad=6.96  ps=48.58 pd=48.58

* ---------------------------------------------------------------- idle levels
xmoffo out    en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
xmoff1 db     en_b   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
xmoff2 da     en_b   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as xmoff1, so da and db carry the same load

.ends fesga_comp
