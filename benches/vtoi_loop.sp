fesga vtoi_loop bench, Tian probe in the g_sense lead
* ----------------------------------------------------------------------------
* vtoi_loop.sp
* V-to-I loop gain with the whole oscillator as load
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
vchop  chop_src 0 0
rchop  chop_src chop 1k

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

* ---------------------------------------------------------------- voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1g

* ---------------------------------------------------------------- current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g

* ---------------------------------------------------------------- injection ratios
let tv = -ac1.v(sense_lead) / ac1.v(g_sense)
let ti = (1 - i(vprobe)) / i(vprobe)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata vtoi_loop.txt tv_re tv_im ti_re ti_im
.endc
.end
