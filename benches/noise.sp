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
xccomp vdd 0 cinp cinn cidrain ctrip cen cen_b cen cen_b fesga_comp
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

* ---------------------------------------------------------------- weights of the shares
* T/2 = t_c + t_d with t_c = C vth R_g / (k vref_g). A gauge current error
* also moves the comparator tails, so t_d follows t_c and y = e / vref_g
* (the slope row reads close to 1). A threshold error moves t_c alone,
* y = S e / vth with S = 2 t_c / T, and a comparator or a timing leg acts on
* its own half only, so two independent halves give y = S e / (sqrt(2) vth).
* Every share is printed as the noise at vref_g that gives the same y.
let vref_v = 0.4
set vref_v = "$&vref_v"
let k_leg = slope_factor / sqrt(2)
let k_comp = vref_v * slope_factor / (sqrt(2) * v_th)
let k_vth = vref_v * slope_factor / v_th
let f_chop = 1 / (64 * period)
let f_chop_khz = 1e-3 * f_chop
let f_res = 8.6k
let f_below = f_chop - f_res
let f_above = f_chop + f_res
set period = "$&period"
set ramp = "$&ramp"
set f_chop_khz = "$&f_chop_khz"
* Pairs fitted to a half of the resonance, as the controller fits them
let half_edges = floor(1 / (2 * f_res * period))
let chop_pairs = floor((half_edges - floor(half_edges / 32) - 4) / 64)
let tail_fraction = (half_edges - 64 * chop_pairs) / half_edges
print half_edges chop_pairs tail_fraction
set tail_fraction = "$&tail_fraction"
set f_below = "$&f_below"
set f_above = "$&f_above"
set k_leg = "$&k_leg"
set k_comp = "$&k_comp"
set k_vth = "$&k_vth"
* A save list stops every later .noise run ("no data saved"), so it is cleared.
delete all

* ---------------------------------------------------------------- first stage of the op-amp near f_ch
* chop toggles every 32 rising edges (f_ch = f0 / 64), so the slow noise of
* the devices between the choppers (xm1 to xm4) reaches the count from
* f_ch - f_res and f_ch + f_res. Each is taken as the rms of its density at
* the two, which is an estimate: the square wave weights those sidebands by
* 2/pi and folds in more from its odd harmonics. The unchopped tail of every
* half (state 0 through the boundary) lets its own fraction of the 8.6 kHz
* noise through, which is added to each device.
* The trailing 1 of each noise line keeps every device's own contribution.
noise v(capa, lega) vref lin 2 $f_below $f_above 1
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let share = 1e9 * sqrt(mean((onoise.m.xvtoi.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt / gain)^2))
set chopped_xm1 = "$&share"
let share = 1e9 * sqrt(mean((onoise.m.xvtoi.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt / gain)^2))
set chopped_xm2 = "$&share"
let share = 1e9 * sqrt(mean((onoise.m.xvtoi.xamp.xm3.msky130_fd_pr__nfet_01v8_lvt / gain)^2))
set chopped_xm3 = "$&share"
let share = 1e9 * sqrt(mean((onoise.m.xvtoi.xamp.xm4.msky130_fd_pr__nfet_01v8_lvt / gain)^2))
set chopped_xm4 = "$&share"

* ---------------------------------------------------------------- first stage of the comparator near f_ch
* Each comparator takes chop through its own retiming latch, at the same
* f_ch, so its pair and loads (xmp1, xmp2, xmn1, xmn2) are taken as the
* op-amp's xm1 to xm4 above. The bench's comparator sits in state 0.
noise v(ctrip) vcin lin 2 $f_below $f_above 1
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let share = 1e9 * $k_comp * sqrt(mean((onoise.m.xccomp.xmp1.msky130_fd_pr__pfet_01v8_lvt / gain)^2))
set chopped_xmp1 = "$&share"
let share = 1e9 * $k_comp * sqrt(mean((onoise.m.xccomp.xmp2.msky130_fd_pr__pfet_01v8_lvt / gain)^2))
set chopped_xmp2 = "$&share"
let share = 1e9 * $k_comp * sqrt(mean((onoise.m.xccomp.xmn1.msky130_fd_pr__nfet_01v8_lvt / gain)^2))
set chopped_xmn1 = "$&share"
let share = 1e9 * $k_comp * sqrt(mean((onoise.m.xccomp.xmn2.msky130_fd_pr__nfet_01v8_lvt / gain)^2))
set chopped_xmn2 = "$&share"

* ---------------------------------------------------------------- comparator threshold at 8.6 kHz
* Taken at the trip output, so the second stage's share is included. The
* bench's own tail feed (xcmir and its resistors) is the remainder.
noise v(ctrip) vcin lin 1 8.6k 8.6k 1
let gain = onoise_spectrum / inoise_spectrum
let e_th = onoise_rcth / gain
let e_comp = sqrt(inoise_spectrum^2 - e_th^2)
let listed = 0

* outside the choppers
foreach dev xmt xml
  let comp_{$dev}_nv_estimate = 1e9 * $k_comp * onoise.m.xccomp.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let listed = listed + comp_{$dev}_nv_estimate^2
  print comp_{$dev}_nv_estimate
end
foreach dev xmcs1 xmcs2
  let comp_{$dev}_nv_estimate = 1e9 * $k_comp * onoise.m.xccomp.{$dev}.msky130_fd_pr__nfet_01v8_lvt / gain
  let listed = listed + comp_{$dev}_nv_estimate^2
  print comp_{$dev}_nv_estimate
end
foreach dev xsi1 xsi2 xsi3 xsi4 xsl1 xsl2 xss1 xss2 xmoff1 xmoff2
  let comp_{$dev}_nv_estimate = 1e9 * $k_comp * onoise.m.xccomp.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let listed = listed + comp_{$dev}_nv_estimate^2
  print comp_{$dev}_nv_estimate
end
let comp_xmoffo_nv_estimate = 1e9 * $k_comp * onoise.m.xccomp.xmoffo.msky130_fd_pr__pfet_01v8 / gain
let listed = listed + comp_xmoffo_nv_estimate^2
print comp_xmoffo_nv_estimate

* between the choppers, near f_ch with the tail at 8.6 kHz
let unchopped = 1e18 * $k_comp^2 * (onoise.m.xccomp.xmp1.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xccomp.xmp2.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xccomp.xmn1.msky130_fd_pr__nfet_01v8_lvt^2
+ + onoise.m.xccomp.xmn2.msky130_fd_pr__nfet_01v8_lvt^2) / gain^2
let comp_xmp1_nv_estimate = sqrt($chopped_xmp1^2 + ($tail_fraction * 1e9 * $k_comp * onoise.m.xccomp.xmp1.msky130_fd_pr__pfet_01v8_lvt / gain)^2)
let comp_xmp2_nv_estimate = sqrt($chopped_xmp2^2 + ($tail_fraction * 1e9 * $k_comp * onoise.m.xccomp.xmp2.msky130_fd_pr__pfet_01v8_lvt / gain)^2)
let comp_xmn1_nv_estimate = sqrt($chopped_xmn1^2 + ($tail_fraction * 1e9 * $k_comp * onoise.m.xccomp.xmn1.msky130_fd_pr__nfet_01v8_lvt / gain)^2)
let comp_xmn2_nv_estimate = sqrt($chopped_xmn2^2 + ($tail_fraction * 1e9 * $k_comp * onoise.m.xccomp.xmn2.msky130_fd_pr__nfet_01v8_lvt / gain)^2)
let chopped = comp_xmp1_nv_estimate^2 + comp_xmp2_nv_estimate^2 + comp_xmn1_nv_estimate^2 + comp_xmn2_nv_estimate^2
print comp_xmp1_nv_estimate comp_xmp2_nv_estimate comp_xmn1_nv_estimate comp_xmn2_nv_estimate

* feed and group
let comp_feed_nv_estimate = sqrt(abs((1e9 * $k_comp * e_comp)^2 - listed - unchopped))
print comp_feed_nv_estimate
let comp_unchopped = 1e9 * $k_comp * e_comp
let comp_chopped = sqrt(comp_unchopped^2 - unchopped + chopped)
set e_th = "$&e_th"
set e_comp = "$&e_comp"
set comp_unchopped = "$&comp_unchopped"
set comp_chopped = "$&comp_chopped"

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

* ---------------------------------------------------------------- gauge current path at 8.6 kHz
noise v(capa, lega) vref lin 1 8.6k 8.6k 1
let gain = onoise_spectrum / inoise_spectrum
let e_total = inoise_spectrum
let e_ref = onoise_rref / gain
let e_gauge = sqrt(onoise_rgauge^2 + onoise_rforce^2 + onoise_rsense^2) / gain
* every device below at 8.6 kHz, squared, against the total
let listed = 0

* op-amp, xm1 to xm4 near f_ch
let opamp = 0
foreach dev xm5
  let opamp_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt / gain
  let opamp = opamp + opamp_{$dev}_nv_estimate^2
end
foreach dev xmt xm6 xmbp xpup
  let opamp_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let opamp = opamp + opamp_{$dev}_nv_estimate^2
end
foreach dev xmbn xoff xinvn xcn1 xcn2 xcin xsi1 xsi2 xsi3 xsi4 xsl1 xsl2 xso1 xso2
  let opamp_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.xamp.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let opamp = opamp + opamp_{$dev}_nv_estimate^2
end
foreach dev xinvp xcp1 xcp2 xcip
  let opamp_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.xamp.{$dev}.msky130_fd_pr__pfet_01v8 / gain
  let opamp = opamp + opamp_{$dev}_nv_estimate^2
end
let opamp_xrz_nv_estimate = 1e9 * sqrt(onoise_r.xvtoi.xamp.xrz.rbody^2 + onoise_r.xvtoi.xamp.xrz.rhead^2) / gain
let opamp = opamp + opamp_xrz_nv_estimate^2
let unchopped = 1e18 * (onoise.m.xvtoi.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xvtoi.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt^2
+ + onoise.m.xvtoi.xamp.xm3.msky130_fd_pr__nfet_01v8_lvt^2
+ + onoise.m.xvtoi.xamp.xm4.msky130_fd_pr__nfet_01v8_lvt^2) / gain^2
let opamp_xm1_nv_estimate = sqrt($chopped_xm1^2 + ($tail_fraction * 1e9 * onoise.m.xvtoi.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt / gain)^2)
let opamp_xm2_nv_estimate = sqrt($chopped_xm2^2 + ($tail_fraction * 1e9 * onoise.m.xvtoi.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt / gain)^2)
let opamp_xm3_nv_estimate = sqrt($chopped_xm3^2 + ($tail_fraction * 1e9 * onoise.m.xvtoi.xamp.xm3.msky130_fd_pr__nfet_01v8_lvt / gain)^2)
let opamp_xm4_nv_estimate = sqrt($chopped_xm4^2 + ($tail_fraction * 1e9 * onoise.m.xvtoi.xamp.xm4.msky130_fd_pr__nfet_01v8_lvt / gain)^2)
let listed = listed + opamp + unchopped
let opamp_unchopped_nv_estimate = sqrt(opamp + unchopped)
let opamp = opamp + opamp_xm1_nv_estimate^2 + opamp_xm2_nv_estimate^2 + opamp_xm3_nv_estimate^2 + opamp_xm4_nv_estimate^2
let opamp_nv_estimate = sqrt(opamp)

* follower
let follower_xmf_nv_estimate = 1e9 * onoise.m.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt / gain
let listed = listed + follower_xmf_nv_estimate^2

* current limit
let limit = 0
foreach dev xmrs
  let limit_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__nfet_01v8_lvt / gain
  let limit = limit + limit_{$dev}_nv_estimate^2
end
foreach dev xms
  let limit_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let limit = limit + limit_{$dev}_nv_estimate^2
end
foreach dev xmc
  let limit_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let limit = limit + limit_{$dev}_nv_estimate^2
end
foreach dev xrs
  let limit_{$dev}_nv_estimate = 1e9 * sqrt(onoise_r.xvtoi.{$dev}.rbody^2 + onoise_r.xvtoi.{$dev}.rhead^2) / gain
  let limit = limit + limit_{$dev}_nv_estimate^2
end
let limit_nv_estimate = sqrt(limit)
let listed = listed + limit

* ceiling reference
let ceiling = 0
foreach dev xm3 xm4 xmq
  let ceiling_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__nfet_01v8_lvt / gain
  let ceiling = ceiling + ceiling_{$dev}_nv_estimate^2
end
foreach dev xm1 xm2 xmt xmbp xpur
  let ceiling_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let ceiling = ceiling + ceiling_{$dev}_nv_estimate^2
end
foreach dev xmbn xswq xsws
  let ceiling_{$dev}_nv_estimate = 1e9 * onoise.m.xvtoi.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let ceiling = ceiling + ceiling_{$dev}_nv_estimate^2
end
foreach dev xrq1 xrq2 xrq3 xrq4
  let ceiling_{$dev}_nv_estimate = 1e9 * sqrt(onoise_r.xvtoi.{$dev}.rbody^2 + onoise_r.xvtoi.{$dev}.rhead^2) / gain
  let ceiling = ceiling + ceiling_{$dev}_nv_estimate^2
end
let ceiling_nv_estimate = sqrt(ceiling)
let listed = listed + ceiling

* bias
let bias = 0
foreach dev xmp1 xmp2 xpdp
  let bias_{$dev}_nv_estimate = 1e9 * onoise.m.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let bias = bias + bias_{$dev}_nv_estimate^2
end
foreach dev xmn1 xmn2 xsu2 xsu3 xpdn xpdk xinvn
  let bias_{$dev}_nv_estimate = 1e9 * onoise.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let bias = bias + bias_{$dev}_nv_estimate^2
end
foreach dev xsu1 xinvp
  let bias_{$dev}_nv_estimate = 1e9 * onoise.m.xbias.{$dev}.msky130_fd_pr__pfet_01v8 / gain
  let bias = bias + bias_{$dev}_nv_estimate^2
end
let bias_xrdeg_nv_estimate = 1e9 * sqrt(onoise_r.xbias.xrdeg.rbody^2 + onoise_r.xbias.xrdeg.rhead^2) / gain
let bias = bias + bias_xrdeg_nv_estimate^2
let bias_nv_estimate = sqrt(bias)
let listed = listed + bias

* mirror input side, without the timing and ramp legs
let mirror = 0
foreach dev xmin xmcin xmbi xmq xmcq
  let mirror_{$dev}_nv_estimate = 1e9 * onoise.m.xmir.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let mirror = mirror + mirror_{$dev}_nv_estimate^2
end
foreach dev xmnd xmns
  let mirror_{$dev}_nv_estimate = 1e9 * onoise.m.xmir.{$dev}.msky130_fd_pr__nfet_01v8 / gain
  let mirror = mirror + mirror_{$dev}_nv_estimate^2
end
let mirror_xmoff_nv_estimate = 1e9 * onoise.m.xmir.xmoff.msky130_fd_pr__pfet_01v8 / gain
let mirror = mirror + mirror_xmoff_nv_estimate^2
let listed = listed + mirror

* timing leg A
let legs = 0
foreach dev xma xmca
  let leg = 1e9 * onoise.m.xmir.{$dev}.msky130_fd_pr__pfet_01v8_lvt / gain
  let listed = listed + leg^2
  let leg_{$dev}_nv_estimate = $k_leg * leg
  let legs = legs + leg_{$dev}_nv_estimate^2
end

* A sizeable remainder means a device is missing from the lists above.
let unlisted_nv_estimate = sqrt(abs((1e9 * e_total)^2 - (1e9 * e_ref)^2 - (1e9 * e_gauge)^2 - listed))

* ---------------------------------------------------------------- group shares
let vref_v = $vref_v
let amp = opamp + follower_xmf_nv_estimate^2 + limit + ceiling + bias
let amp_nv_estimate = sqrt(amp)
let amp_unchopped_nv_estimate = sqrt(amp - opamp + opamp_unchopped_nv_estimate^2)
let y_amp = 1e-9 * amp_nv_estimate / vref_v
let y_mirror_input = 1e-9 * sqrt(mirror) / vref_v
let y_mirror_legs = 1e-9 * sqrt(legs) / vref_v
let y_vref_source = e_ref / vref_v
let y_gauge = e_gauge / vref_v
let y_comp = 1e-9 * $comp_chopped / vref_v
let y_vth_source = $k_vth * $e_th / vref_v
let y_total = sqrt(y_amp^2 + y_mirror_input^2 + y_mirror_legs^2 + y_vref_source^2 + y_gauge^2 + y_comp^2 + y_vth_source^2)

* ---------------------------------------------------------------- printout, estimates
let f_chop_khz = $f_chop_khz
print f_chop_khz
print opamp_xm1_nv_estimate opamp_xm2_nv_estimate opamp_xm3_nv_estimate opamp_xm4_nv_estimate
print opamp_xm5_nv_estimate opamp_xm6_nv_estimate opamp_xmt_nv_estimate opamp_xmbn_nv_estimate opamp_xmbp_nv_estimate
print opamp_xsi1_nv_estimate opamp_xsi2_nv_estimate opamp_xsi3_nv_estimate opamp_xsi4_nv_estimate
print opamp_xsl1_nv_estimate opamp_xsl2_nv_estimate opamp_xso1_nv_estimate opamp_xso2_nv_estimate
print opamp_xcp1_nv_estimate opamp_xcp2_nv_estimate opamp_xcn1_nv_estimate opamp_xcn2_nv_estimate
print opamp_xcip_nv_estimate opamp_xcin_nv_estimate opamp_xinvp_nv_estimate opamp_xinvn_nv_estimate
print opamp_xpup_nv_estimate opamp_xoff_nv_estimate opamp_xrz_nv_estimate
print follower_xmf_nv_estimate
print limit_xms_nv_estimate limit_xmrs_nv_estimate limit_xrs_nv_estimate limit_xmc_nv_estimate
print ceiling_xmbn_nv_estimate ceiling_xmbp_nv_estimate ceiling_xmt_nv_estimate ceiling_xm1_nv_estimate
print ceiling_xm2_nv_estimate ceiling_xm3_nv_estimate ceiling_xm4_nv_estimate ceiling_xmq_nv_estimate
print ceiling_xrq1_nv_estimate ceiling_xrq2_nv_estimate ceiling_xrq3_nv_estimate ceiling_xrq4_nv_estimate
print ceiling_xpur_nv_estimate ceiling_xswq_nv_estimate ceiling_xsws_nv_estimate
print bias_xmp1_nv_estimate bias_xmp2_nv_estimate bias_xmn1_nv_estimate bias_xmn2_nv_estimate bias_xrdeg_nv_estimate
print bias_xsu1_nv_estimate bias_xsu2_nv_estimate bias_xsu3_nv_estimate bias_xpdn_nv_estimate bias_xpdk_nv_estimate
print bias_xpdp_nv_estimate bias_xinvp_nv_estimate bias_xinvn_nv_estimate
print mirror_xmin_nv_estimate mirror_xmcin_nv_estimate mirror_xmbi_nv_estimate mirror_xmq_nv_estimate
print mirror_xmcq_nv_estimate mirror_xmnd_nv_estimate mirror_xmns_nv_estimate mirror_xmoff_nv_estimate
print leg_xma_nv_estimate leg_xmca_nv_estimate unlisted_nv_estimate
print opamp_nv_estimate opamp_unchopped_nv_estimate limit_nv_estimate ceiling_nv_estimate bias_nv_estimate

let comp_nv_estimate = 1e9 * vref_v * y_comp
let comp_unchopped_nv_estimate = $comp_unchopped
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
print comp_nv_estimate comp_unchopped_nv_estimate amp_nv_estimate amp_unchopped_nv_estimate
print mirror_input_nv_estimate mirror_legs_nv_estimate
print vref_source_nv_estimate vth_source_nv_estimate gauge_nv_estimate total_nv_estimate
print comp_y_estimate amp_y_estimate mirror_input_y_estimate mirror_legs_y_estimate
print vref_source_y_estimate vth_source_y_estimate gauge_y_estimate total_y_estimate

* The up/down count demodulates y at the resonance, 2/pi f0 y sqrt(1 s).
let counts_rms_estimate = 2 / pi * (1 / $period) * y_total
print counts_rms_estimate

* Each period holds one crossing of each comparator.
let jitter_ps_estimate = 1e12 * sqrt(2) * $e_white * sqrt($enbw) / $ramp
print jitter_ps_estimate
.endc
.end
