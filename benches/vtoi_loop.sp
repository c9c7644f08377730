fesga vtoi_loop bench, Tian probe in the g_sense lead
* ----------------------------------------------------------------------------
* vtoi_loop.sp
* V-to-I loop gain in both chop states, and settling
* ----------------------------------------------------------------------------

.include $ROOT/benches/gauge.spice
.include $ROOT/benches/osc_idle_tdc.spice
.include $ROOT/ip/fesga_osc.spice

.param rgauge = 4000

* ---------------------------------------------------------------- supply and inputs
vdd    vdd     0  {vdd}
ven    en_src  0  {vdd}
ren    en_src  en 1k
vref   ref_src 0  0.4
rref   ref_src vref_g 1k
cref   vref_g  0  10p
* A relaxation oscillator has no stable operating point, and the solver can
* stall looking for the unstable one. vth at vdd holds the core with one
* capacitor discharged and the other at the mirror's compliance, while the
* mirror input, the comparator tails and the ramp leg load idrain as in
* operation.
vths   th_src  0  {vdd}
rth    th_src  vth 1k
cth    vth     0  10p
vact   act_src 0  0
ract   act_src act_clk 1k
* vchop holds a state for the loop gain, vtoggle toggles it in the transient.
vchop  chop_src 0  0
vtoggle chop_pulse chop_src pulse(0 {vdd} 0.2u 1n 1n 0.4u 2u)
rchop  chop_pulse chop 1k

* ---------------------------------------------------------------- gauge and probe
* The probe breaks the sense lead between the gauge (driving side) and the
* g_sense pin (driven side).
vrel   rel     0  0
xgauge g_force sense_lead 0 rel gauge rnom={rgauge}
vprobe sense_lead g_sense dc 0 ac 0
iprobe 0 sense_lead dc 0 ac 0

* ---------------------------------------------------------------- oscillator
xdut   vdd 0 en chop vref_g vth g_force g_sense osc_out act_clk osc_idle

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- operating point
op
let i_force = (v(g_force) - v(xgauge.top)) / 20
let i_sense = (v(sense_lead) - v(xgauge.top)) / 20
let rgauge_ohm = v(xgauge.top) / (i_force + i_sense)
let sense_error_mv = 1000 * (v(g_sense) - v(vref_g))
print rgauge_ohm sense_error_mv
let chop_high = v(vdd)
set chop_high = "$&chop_high"

* ---------------------------------------------------------------- loop gain in state 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let tv = -ac1.v(sense_lead) / ac1.v(g_sense)
let ti = (1 - i(vprobe)) / i(vprobe)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata vtoi_loop_chop0.txt tv_re tv_im ti_re ti_im

* ---------------------------------------------------------------- loop gain in state 1
alter vchop dc = $chop_high
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let tv = -ac3.v(sense_lead) / ac3.v(g_sense)
let ti = (1 - i(vprobe)) / i(vprobe)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata vtoi_loop_chop1.txt tv_re tv_im ti_re ti_im
alter vchop dc = 0

* ---------------------------------------------------------------- chop toggles
* chop rises at 0.2 us and falls at 0.6 us. The settled value of a state is the
* mean of g_sense over its last 100 ns, and the loop has settled once
* g_sense stays within 0.2 mV of it (0.05 % of the gauge current). The
* settling time runs from the chop edge to the last point outside that band.
* A step of 0.5 ns gives it within about 1 ns of a run at 0.25 ns.
save g_sense
tran 0.05n 1u 0 0.5n
rusage tranpoints trantime
meas tran v_state1 avg v(g_sense) from=0.5u to=0.6u
meas tran v_state0 avg v(g_sense) from=0.9u to=1u
let t = time
let in_state1 = (t gt 0.2u) * (t lt 0.6u)
let deviation = in_state1 * abs(v(g_sense) - v_state1) + (1 - in_state1) * abs(v(g_sense) - v_state0)
let band = 0.2m
let settle_rise_ns = 1e9 * vecmax(in_state1 * (deviation gt band) * (t - 0.2u))
let settle_fall_ns = 1e9 * vecmax((t gt 0.6u) * (deviation gt band) * (t - 0.6u))
let chop_settle_ns = 0.5 * (settle_rise_ns + settle_fall_ns + abs(settle_rise_ns - settle_fall_ns))
let chop_step_uv = 1e6 * (v_state1 - v_state0)
let chop_glitch_mv = 1e3 * vecmax(deviation)
print settle_rise_ns settle_fall_ns chop_settle_ns chop_step_uv chop_glitch_mv
.endc
.end
