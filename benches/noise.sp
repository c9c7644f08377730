fesga noise bench, oscillator frequency noise at 8.6 kHz and period jitter
* ----------------------------------------------------------------------------
* noise.sp
* Frequency noise shares at the resonance, estimate
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so every figure here is an estimate from .noise at operating
* points held by the benches below, scaled by the ramp timing of a transient.

.include $ROOT/benches/gauge.spice
.include $ROOT/benches/osc_idle_tdc.spice
.include $ROOT/ip/fesga_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supply
vdd    vdd     0   {vdd}

* ---------------------------------------------------------------- gauge current path
* The gauge is a plain resistor because the bench model makes no noise. Both
* timing legs sit at mid-ramp through noiseless sense resistors.
ven    en_src  0   {vdd}
ren    en_src  en  1k
vchop  chop_src 0  0
rchop  chop_src chop 1k noisy=0
vref   ref_src 0   dc 0.4 ac 1
rref   ref_src vref_g 1k
cref   vref_g  0   10p
xbias  vdd 0 en nbias fesga_bias
xvtoi  vdd 0 en chop nbias vref_g g_sense g_force idrain fesga_vtoi
rforce g_force g_top  20
rsense g_top   g_sense 20
rgauge g_top   0   4000
cgauge g_top   0   2p
xmir   vdd 0 en idrain capa capb iramp fesga_mirror
rlega  capa    lega 1k noisy=0
vlega  lega    0   0.15
rlegb  capb    legb 1k noisy=0
vlegb  legb    0   0.15
rramp  iramp   0   5k

* ---------------------------------------------------------------- comparator held at its threshold
* The mirror input is fed from a resistor sized for about 100 uA at typical,
* and both inputs sit at 0.4 V so the first stage stays linear.
vcen   cen     0   {vdd}
vcenb  cen_b   0   0
rcbias cidrain 0   10.4k
xcmir  vdd 0 cen cidrain ccapa ccapb ciramp fesga_mirror
rccapa ccapa   0   1k
rccapb ccapb   0   1k
rcramp ciramp  0   1k
vcin   cin_src 0   dc 0.4 ac 1
rcin   cin_src cinp 10 noisy=0
vcth   cth_src 0   0.4
rcth   cth_src cinn 1k
ccth   cinn    0   10p
xccomp vdd 0 cinp cinn cidrain ctrip cen cen_b fesga_comp
ccload ctrip   0   10f

* ---------------------------------------------------------------- oscillator for the ramp timing
vosen  osen_src 0  pulse(0 {vdd} 20n 1n 1n 10u 20u)
rosen  osen_src osen 1k
voref  oref_src 0  0.4
roref  oref_src oref 1k
coref  oref    0   10p
voth   oth_src 0   0.4
roth   oth_src oth 1k
coth   oth     0   10p
voact  oact_src 0  0
roact  oact_src oact 1k
vochop ochop_src 0 0
rochop ochop_src ochop 1k
vorel  orel    0   0
xogauge o_force o_sense 0 orel gauge rnom=4000
xosc   vdd 0 osen ochop oref oth o_force o_sense osc_out oact osc_idle
xobuf  osc_out 0 0 vdd vdd oclk sky130_fd_sc_hd__clkbuf_2
xoflop1 oclk od1 0 0 vdd vdd oq1 sky130_fd_sc_hd__dfxtp_1
xoflop2 oclk od2 0 0 vdd vdd oq2 sky130_fd_sc_hd__dfxtp_1
rod1   od1 oq2 1k
rod2   od2 oq1 1k

.control
* KLU gives wrong .noise results, so the sparse solver is chosen here.
option sparse

* ---------------------------------------------------------------- gauge current path at 8.6 kHz
* The trailing 1 of each noise line keeps every device's own contribution.
noise v(capa, lega) vref lin 1 8.6k 8.6k 1
let gain = onoise_spectrum / inoise_spectrum
let e_total = inoise_spectrum
let e_ref = onoise_rref / gain
let e_gauge = sqrt(onoise_rgauge^2 + onoise_rforce^2 + onoise_rsense^2) / gain
* timing leg A
let o_leg = sqrt(onoise.m.xmir.xma.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xmir.xmca.msky130_fd_pr__pfet_01v8_lvt^2)
* mirror input side, without the timing and ramp legs
let o_mirror = sqrt(onoise.m.xmir.xmin.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xmir.xmcin.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xmir.xmbi.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xmir.xmnd.msky130_fd_pr__nfet_01v8^2
+ + onoise.m.xmir.xmns.msky130_fd_pr__nfet_01v8^2 + onoise.m.xmir.xmq.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xmir.xmcq.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xmir.xmoff.msky130_fd_pr__pfet_01v8^2)
let e_leg = o_leg / gain
let e_mirror = o_mirror / gain
* op-amp, follower and bias as the remainder
let e_amp = sqrt(e_total^2 - e_ref^2 - e_gauge^2 - e_leg^2 - e_mirror^2)
set e_total = "$&e_total"
set e_ref = "$&e_ref"
set e_gauge = "$&e_gauge"
set e_leg = "$&e_leg"
set e_mirror = "$&e_mirror"
set e_amp = "$&e_amp"

* ---------------------------------------------------------------- comparator threshold at 8.6 kHz
* Taken at the trip output, so the second stage's share is included.
noise v(ctrip) vcin lin 1 8.6k 8.6k 1
let gain = onoise_spectrum / inoise_spectrum
let e_th = onoise_rcth / gain
let e_comp = sqrt(inoise_spectrum^2 - e_th^2)
set e_th = "$&e_th"
set e_comp = "$&e_comp"

* ---------------------------------------------------------------- comparator white noise and bandwidth
* The white floor is the lowest point of the input-referred spectrum, where
* the flicker part has died out and the gain has not yet fallen. The noise
* bandwidth runs to the output, so the second stage sets it.
noise v(ctrip) vcin dec 20 1k 1g
setplot previous
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let count = length(frequency)
let f_lo = frequency[0, count - 2]
let f_hi = frequency[1, count - 1]
let g_lo = gain2[0, count - 2]
let g_hi = gain2[1, count - 1]
let enbw = mean(0.5 * (g_lo + g_hi) * (f_hi - f_lo)) * (count - 1) / gain2[0]
let e_white = vecmin(inoise_spectrum)
set enbw = "$&enbw"
set e_white = "$&e_white"

* ---------------------------------------------------------------- ramp timing
save vdd osc_out oth v(xosc.xosc.xcore.capb)
option trtol=1
tran 20p 1.3u 0 1n
rusage tranpoints trantime
let half = v(vdd)[0] / 2
* Six periods from the sixth rise fit in the record down to 11 MHz, which a
* slow gauge or a failing current limit can reach.
meas tran t_first when osc_out=half rise=6
meas tran t_last  when osc_out=half rise=12
meas tran t_low   when v(xosc.xosc.xcore.capb)=0.1 rise=12
meas tran t_high  when v(xosc.xosc.xcore.capb)=0.3 rise=12
meas tran v_th    find v(oth) at=t_high
let period = (t_last - t_first) / 6
let ramp = 0.2 / (t_high - t_low)
let t_c = v_th / ramp
let slope_factor = 2 * t_c / period
let f0_mhz = 1e-6 / period
let ramp_mv_per_ns = 1e-6 * ramp
print f0_mhz slope_factor ramp_mv_per_ns

* ---------------------------------------------------------------- shares as fractional frequency noise
* T/2 = t_c + t_d with t_c = C vth R_g / (k vref_g). A gauge current error
* also moves the comparator tails, so t_d follows t_c and y = e / vref_g
* (the slope row reads close to 1). A threshold error moves t_c alone,
* y = S e / vth with S = 2 t_c / T, and a comparator or a timing leg acts on
* its own half only, so two independent halves give y = S e / (sqrt(2) vth).
let vref_v = 0.4
let y_amp = $e_amp / vref_v
let y_mirror_input = $e_mirror / vref_v
let y_mirror_legs = slope_factor * $e_leg / (sqrt(2) * vref_v)
let y_vref_source = $e_ref / vref_v
let y_gauge = $e_gauge / vref_v
let y_comp = slope_factor * $e_comp / (sqrt(2) * v_th)
let y_vth_source = slope_factor * $e_th / v_th
let y_total = sqrt(y_amp^2 + y_mirror_input^2 + y_mirror_legs^2 + y_vref_source^2 + y_gauge^2 + y_comp^2 + y_vth_source^2)

* ---------------------------------------------------------------- printout, estimates
let comp_nv_estimate = 1e9 * vref_v * y_comp
let amp_nv_estimate = 1e9 * vref_v * y_amp
let mirror_input_nv_estimate = 1e9 * vref_v * y_mirror_input
let mirror_legs_nv_estimate = 1e9 * vref_v * y_mirror_legs
let vref_source_nv_estimate = 1e9 * vref_v * y_vref_source
let vth_source_nv_estimate = 1e9 * vref_v * y_vth_source
let gauge_nv_estimate = 1e9 * vref_v * y_gauge
let total_nv_estimate = 1e9 * vref_v * y_total
let comp_y_estimate = y_comp
let amp_y_estimate = y_amp
let mirror_input_y_estimate = y_mirror_input
let mirror_legs_y_estimate = y_mirror_legs
let vref_source_y_estimate = y_vref_source
let vth_source_y_estimate = y_vth_source
let gauge_y_estimate = y_gauge
let total_y_estimate = y_total
print comp_nv_estimate amp_nv_estimate mirror_input_nv_estimate mirror_legs_nv_estimate
print vref_source_nv_estimate vth_source_nv_estimate gauge_nv_estimate total_nv_estimate
print comp_y_estimate amp_y_estimate mirror_input_y_estimate mirror_legs_y_estimate
print vref_source_y_estimate vth_source_y_estimate gauge_y_estimate total_y_estimate

* The up/down count demodulates y at the resonance, 2/pi f0 y sqrt(1 s).
let counts_rms_estimate = 2 / pi * (1 / period) * y_total
print counts_rms_estimate

* Each period holds one crossing of each comparator.
let jitter_ps_estimate = 1e12 * sqrt(2) * $e_white * sqrt($enbw) / ramp
print jitter_ps_estimate
.endc
.end
