* ----------------------------------------------------------------------------
* osc_idle_tdc.spice
* fesga_osc with the interpolator lines parked
* ----------------------------------------------------------------------------

* Block benches that do not run the controller hold every converter channel
* discharged and unpowered and steer the ramp current to its dump.

.subckt osc_idle vdd vss en chop vref_g vth g_force g_sense osc_out act_clk
rtie_lo vss lo 1k
rtie_hi vdd hi 1k
xosc vdd vss en chop vref_g vth g_force g_sense osc_out act_clk
+ lo lo lo lo lo lo hi hi hi
+ lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ dec0 dec1 dec2 lo lo lo fesga_osc
.ends osc_idle
