fesga vtoi_short bench, oscillator with the gauge shorted
* ----------------------------------------------------------------------------
* vtoi_short.sp
* Follower current ceiling with a shorted gauge
* ----------------------------------------------------------------------------

.include $ROOT/benches/gauge.spice
.include $ROOT/benches/osc_idle_tdc.spice
.include $ROOT/ip/fesga_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supply and inputs
vdd    vdd     0  {vdd}
ven    en_src  0  pulse(0 {vdd} 20n 1n 1n 10u 20u)
ren    en_src  en 1k
vref   ref_src 0  0.4
rref   ref_src vref_g 1k
cref   vref_g  0  10p
vths   th_src  0  0.4
rth    th_src  vth 1k
cth    vth     0  10p
vact   act_src 0  0
ract   act_src act_clk 1k
vchop  chop_src 0 0
rchop  chop_src chop 1k

* ---------------------------------------------------------------- shorted gauge
* The gauge keeps its 20 Ohm Kelvin leads and its top capacitance, and the
* resistance itself drops to 1 Ohm.
vrel   rel     0  0
xgauge g_force g_sense 0 rel gauge rnom=1

* ---------------------------------------------------------------- oscillator
xdut   vdd 0 en chop vref_g vth g_force g_sense osc_out act_clk osc_idle

* ---------------------------------------------------------------- clock load of the controller
xbuf   osc_out 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xflop1 clk d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
rd1    d1 q2  1k
rd2    d2 q1  1k

.control
save osc_out vdd @m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
option klu
option trtol=1
tran 20p 2u 0 1n
rusage tranpoints trantime

* ---------------------------------------------------------------- uniform record
let follower = @m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let osc = v(osc_out)
let supply = v(vdd)
linearize follower osc supply

* ---------------------------------------------------------------- follower current
* Averages and edges cover the last 0.8 us only.
let late = time ge 1.2u
let samples = mean(late) * length(late)
let short_current_ua = 1e6 * mean(follower * late) * length(late) / samples
let short_ripple_ua = 1e6 * (vecmax(follower * late) + vecmax(-follower * late - 1 * (1 - late)))

* ---------------------------------------------------------------- oscillator frequency
let last = length(osc) - 1
let high = osc gt (supply / 2)
let rise = (high[1,last] - high[0,last - 1]) gt 0.5
let rise = rise * late[1,last]
let edge_time = time[1,last]
let edges = mean(rise) * length(rise)
let t_first = vecmin(edge_time * rise + 1 * (1 - rise))
let t_last = vecmax(edge_time * rise)
let osc_mhz_short = 1e-6 * (edges - 1) / (t_last - t_first + 1e-12)
print short_current_ua short_ripple_ua osc_mhz_short
.endc
.end
