fesga comp bench, comparator delay and noise in the oscillator loop
* ----------------------------------------------------------------------------
* comp.sp
* Comparator, latch and switch delay with comparator noise
* ----------------------------------------------------------------------------

.include $ROOT/benches/gauge.spice
.include $ROOT/benches/osc_idle_tdc.spice
.include $ROOT/ip/fesga_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supply and inputs
vdd    vdd    0   {vdd}
ven    en_src 0   pulse(0 {vdd} 20n 1n 1n 10u 20u)
ren    en_src en  1k
vref   ref_src 0  0.4
rref   ref_src vref_g 1k
cref   vref_g 0   10p
vths   th_src 0   0.4
rth    th_src vth 1k
cth    vth    0   10p
vact   act_src 0  0
ract   act_src act_clk 1k
vchop  chop_src 0 0
rchop  chop_src chop 1k

* ---------------------------------------------------------------- oscillator in its loop
vrel   rel    0   0
xgauge g_force g_sense 0 rel gauge rnom=4000
xdut   vdd 0 en chop vref_g vth g_force g_sense osc_out act_clk osc_idle
xbuf   osc_out 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xflop1 clk d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
rd1    d1 q2  1k
rd2    d2 q1  1k

* ---------------------------------------------------------------- comparator held at its threshold
* The mirror input is fed from a resistor sized for about 100 uA at typical,
* and both comparator inputs sit at 0.4 V so the first stage stays linear.
vnen   nen    0   {vdd}
vnenb  nen_b  0   0
rbias  nidrain 0  10.4k
xnmir  vdd 0 nen nidrain ncapa ncapb niramp fesga_mirror
rncapa ncapa  0   1k
rncapb ncapb  0   1k
rniramp niramp 0  1k
vnin   nin_src 0  dc 0.4 ac 1
rnin   nin_src ninp 10
vnth   nth_src 0  0.4
rnth   nth_src ninn 10
xncomp vdd 0 ninp ninn nidrain ntrip nen nen_b nen nen_b fesga_comp
cnload ntrip  0   10f

.control
* ---------------------------------------------------------------- comparator noise, estimate
* KLU gives wrong .noise results, so the sparse solver is chosen here.
option sparse
noise v(xncomp.db) vnin lin 1 8.6k 8.6k
let noise_8k6_nv_rthz_estimate = 1e9 * inoise_spectrum
print noise_8k6_nv_rthz_estimate
* The band stops near the first stage bandwidth, above which the input-referred
* noise only grows as the gain falls.
noise v(xncomp.db) vnin dec 20 1k 100meg
let noise_input_uv_rms_estimate = 1e6 * inoise_total
print noise_input_uv_rms_estimate

* ---------------------------------------------------------------- saturation margins
* The standalone mirror and comparator stay schematic, so their devices can
* be probed. The comparator sits at its threshold, near its highest tail.
op
let margin_mirror_in_mv = 1000 * (abs(@m.xnmir.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xnmir.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_tail_mv = 1000 * (abs(@m.xncomp.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xncomp.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print margin_mirror_in_mv margin_tail_mv

* ---------------------------------------------------------------- delay in the loop
save v(vdd) v(vth) v(xdut.xosc.xcore.capa) v(xdut.xosc.xcore.capb) v(xdut.xosc.xcore.trip_a)
+ v(xdut.xosc.xcore.gate_a) v(xdut.xosc.xcore.gate_b)
tran 20p 1.2u 0 100p
rusage tranpoints trantime
let half = v(vdd)[0] / 2
let capa = v(xdut.xosc.xcore.capa)
let capb = v(xdut.xosc.xcore.capb)
let over = capa - v(vth)
meas tran t_cross when over=0 rise=12
meas tran t_trip  when v(xdut.xosc.xcore.trip_a)=half fall=12
meas tran t_gate  when v(xdut.xosc.xcore.gate_b)=half fall=12
meas tran t_low   when capb=0.1 rise=12
meas tran t_high  when capb=0.3 rise=12
meas tran t_next  when capb=v(vth) rise=12
meas tran residue_v find capb when v(xdut.xosc.xcore.gate_b)=half fall=12
let ramp = 0.2 / (t_high - t_low)
let t_start = t_low - 0.1 / ramp
let t_comp_ns = 1e9 * (t_trip - t_cross)
let t_latch_ns = 1e9 * (t_gate - t_trip)
let t_switch_ns = 1e9 * (t_start - t_gate)
let t_d_ns = t_comp_ns + t_latch_ns + t_switch_ns
let t_ramp_ns = 1e9 * (t_next - t_start)
let t_half_ns = 1e9 * (t_next - t_cross)
let residue_mv = 1e3 * residue_v
let slope_mv_per_ns = ramp * 1e-6
print t_comp_ns t_latch_ns t_switch_ns t_d_ns t_ramp_ns t_half_ns residue_mv slope_mv_per_ns
.endc
.end
