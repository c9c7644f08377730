fesga power bench, oscillator supply while the controller counts
* ----------------------------------------------------------------------------
* power.sp
* Supply power of fesga_osc in a counting window
* ----------------------------------------------------------------------------

.include $ROOT/benches/gauge.spice
.include $ROOT/ip/fesga_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
* vlogic feeds the bench's drivers and the controller's clock root, whose
* power benches/power_post.py counts with the controller.
vdd    vdd    0   {vdd}
vlogic vlogic 0   {vdd}

* ---------------------------------------------------------------- inputs
* en falls at 0.8 us, and the last 0.1 us gives the power-down current.
ven    en_src 0   pulse(0 {vdd} 20n 1n 1n 780n 2u)
xen    en_src 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
vchop  chop_src 0 0
xchop  chop_src 0 0 vlogic vlogic chop sky130_fd_sc_hd__buf_2
vref   ref_src 0  0.4
rref   ref_src vref_g 1k
cref   vref_g 0   10p
vths   th_src 0   0.4
rth    th_src vth 1k
cth    vth    0   10p
vact   act_src 0  0
ract   act_src act_clk 1k

* ---------------------------------------------------------------- gauge
vrel   rel    0   0
xgauge g_force g_sense 0 rel gauge rnom=4000

* ---------------------------------------------------------------- oscillator
* Interpolator lines as between two boundaries of a counting window:
* channel 0 armed and powered for the next ramp, the others unpowered, no
* channel converting, act_clk low.
rtie_lo 0 lo 1k
rtie_hi vlogic hi 1k
xdut   vdd 0 en chop vref_g vth g_force g_sense osc_out act_clk
+ lo hi lo hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ dec0 dec1 dec2 hi lo lo fesga_osc

* ---------------------------------------------------------------- clock root of the controller
xroot  osc_out 0 0 vlogic vlogic clk_root sky130_fd_sc_hd__clkbuf_4
cwire  osc_out 0 50f

.control
set wr_singlescale
set wr_vecnames
save osc_out vdd#branch vref#branch vths#branch
option klu
option trtol=1
tran 20p 1u 0 1n
rusage tranpoints trantime

let isupply = -vdd#branch
let iref = -vref#branch
let ith = -vths#branch
wrdata power.txt osc_out isupply iref ith
.endc
.end
