* ----------------------------------------------------------------------------
* fesga_latch.spice
* NAND latch, switch drivers and output buffer
* ----------------------------------------------------------------------------

.subckt fesga_latch vdd vss en en_b trip_a trip_b gate_a gate_b osc_out phia phib

* ---------------------------------------------------------------- enable inverter
xpe    en_b   en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xne    en_b   en     vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------------------------------------------------------- latch side A
* The spare input is tied high so that both sides carry the same load and delay.
xpa1   phia   trip_a vdd  vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the others, phi rises through its wiring and the retime input
xpa2   phia   phib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide, phi rises through its wiring
xpa3   phia   vdd    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches the other inputs
xna1   phia   trip_a na1  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring
xna2   na1    phib   na2  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring
xna3   na2    vdd    vss  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring

* ---------------------------------------------------------------- latch side B
* en enters this side only, so the latch rests with capacitor A charging first.
xpb1   phib   trip_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xpa1
xpb2   phib   phia   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide, phi rises through its wiring
xpb3   phib   en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches the other inputs
xnb1   phib   trip_b nb1  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring
xnb2   nb1    phia   nb2  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring
xnb3   nb2    en     vss  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the stack pulls phi down through its wiring

* ---------------------------------------------------------------- switch driver A
xpda   phia_b phia   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, drives the gate stage and its wiring
xnda   phia_b phia   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ keeps the driver ratio
xpga1  gate_a phia_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpga2  gate_a en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnga1  gate_a phia_b nga  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the switch gate falls through its wiring
xnga2  nga    en     vss  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the switch gate falls through its wiring

* ---------------------------------------------------------------- switch driver B
xpdb   phib_b phib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, drives the gate stage and its wiring
xndb   phib_b phib   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ keeps the driver ratio
xpgb1  gate_b phib_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpgb2  gate_b en     vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xngb1  gate_b phib_b ngb  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the switch gate falls through its wiring
xngb2  ngb    en     vss  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ wide, the switch gate falls through its wiring

* ---------------------------------------------------------------- output buffer
xpo1   oa     phia   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xno1   oa     phia   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpo2   osc_out oa    vdd  vdd  sky130_fd_pr__pfet_01v8     w=6   l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xno2   osc_out oa    vss  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* ---------------------------------------------------------------- buffer dummy on side B
xpo3   ob     phib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2   l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xno3   ob     phib   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends fesga_latch
