* ----------------------------------------------------------------------------
* fesga_timing.spice
* Timing capacitors and their discharge switches
* ----------------------------------------------------------------------------

.subckt fesga_timing vss capa capb gate_a gate_b

* ---------------------------------------------------------------- capacitor A
xca1   capa vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1 $ centres freq_4k on the extracted core, and 25 um or more keeps the edge term small
xca2   capa vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1
xsa    capa gate_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ holds 50 uA within 15 mV

* ---------------------------------------------------------------- capacitor B
xcb1   capb vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1
xcb2   capb vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1
xsb    capb gate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends fesga_timing
