* ----------------------------------------------------------------------------
* fesga_core.spice
* Relaxation oscillator core
* ----------------------------------------------------------------------------

.include fesga_mirror.spice
.include fesga_timing.spice
.include fesga_comp.spice
.include fesga_latch.spice
.include fesga_retime.spice

.subckt fesga_core vdd vss en chop vth idrain iramp osc_out

xmirror vdd vss en idrain capa capb iramp fesga_mirror
xtiming vss capa capb gate_a gate_b fesga_timing
xcompa  vdd vss capa vth idrain trip_a en en_b pha0 pha1 fesga_comp
xcompb  vdd vss capb vth idrain trip_b en en_b phb0 phb1 fesga_comp
xlatch  vdd vss en en_b trip_a trip_b gate_a gate_b osc_out phia phib fesga_latch

* Each comparator takes chop only while its own capacitor is discharged.
xreta   vdd vss en chop phia gate_a pha0 pha1 fesga_retime
xretb   vdd vss en chop phib gate_b phb0 phb1 fesga_retime

.ends fesga_core
