fesga freq bench, oscillator at a 4.000 kOhm gauge
* ----------------------------------------------------------------------------
* freq.sp
* Oscillator frequency and follower margin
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
* State 0 is measured from 0.5 us, and state 1 from 100 ns after the
* toggle, when the V-to-I loop has settled.
vchop  chop_src 0 pwl(0 0 0.8u 0 0.801u {vdd})
rchop  chop_src chop 1k

* ---------------------------------------------------------------- gauge
vrel   rel    0   0
xgauge g_force g_sense 0 rel gauge rnom=4000

* ---------------------------------------------------------------- oscillator
xdut   vdd 0 en chop vref_g vth g_force g_sense osc_out act_clk osc_idle

* ---------------------------------------------------------------- clock load of the controller
xbuf   osc_out 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xflop1 clk d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
rd1    d1 q2  1k
rd2    d2 q1  1k

.control
set wr_singlescale
set wr_vecnames
save osc_out chop
+ @m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
option klu
option trtol=1
tran 20p 1.2u 0 1n
rusage tranpoints trantime

* ---------------------------------------------------------------- waveforms
wrdata freq.txt osc_out chop

* ---------------------------------------------------------------- follower margin
* The margin is the worst over the second half of the record. The mirror
* input and comparator tails sit inside the drawn core, whose devices the
* extracted netlist renumbers, so benches/comp.sp prints their margins.
let late = time ge 0.5u
let follower = abs(@m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xosc.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_follower_mv = 1000 * vecmin(follower + 10 * (1 - late))
print margin_follower_mv
.endc
.end
