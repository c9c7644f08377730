* ----------------------------------------------------------------------------
* fesga_osc.spice
* Gauge-controlled oscillator with its interpolator
* ----------------------------------------------------------------------------

.include fesga_bias.spice
.include fesga_vtoi.spice
.include fesga_core.spice
.include fesga_tdc.spice

.subckt fesga_osc vdd vss en chop vref_g vth g_force g_sense osc_out act_clk
+ tdc_sync tdc_meas tdc_cal tdc_arm0 tdc_arm1 tdc_arm2 tdc_clr0 tdc_clr1 tdc_clr2
+ tdc_d0_0 tdc_d0_1 tdc_d0_2 tdc_d0_3 tdc_d0_4 tdc_d0_5 tdc_d0_6 tdc_d0_7
+ tdc_d1_0 tdc_d1_1 tdc_d1_2 tdc_d1_3 tdc_d1_4 tdc_d1_5 tdc_d1_6 tdc_d1_7
+ tdc_d2_0 tdc_d2_1 tdc_d2_2 tdc_d2_3 tdc_d2_4 tdc_d2_5 tdc_d2_6 tdc_d2_7
+ tdc_dec0 tdc_dec1 tdc_dec2 tdc_pwr0 tdc_pwr1 tdc_pwr2

xbias vdd vss en nbias fesga_bias
xvtoi vdd vss en chop nbias vref_g g_sense g_force idrain fesga_vtoi
xcore vdd vss en chop vth idrain iramp osc_out fesga_core
xtdc  vdd vss en iramp osc_out act_clk
+ tdc_sync tdc_meas tdc_cal tdc_arm0 tdc_arm1 tdc_arm2 tdc_clr0 tdc_clr1 tdc_clr2
+ tdc_d0_0 tdc_d0_1 tdc_d0_2 tdc_d0_3 tdc_d0_4 tdc_d0_5 tdc_d0_6 tdc_d0_7
+ tdc_d1_0 tdc_d1_1 tdc_d1_2 tdc_d1_3 tdc_d1_4 tdc_d1_5 tdc_d1_6 tdc_d1_7
+ tdc_d2_0 tdc_d2_1 tdc_d2_2 tdc_d2_3 tdc_d2_4 tdc_d2_5 tdc_d2_6 tdc_d2_7
+ tdc_dec0 tdc_dec1 tdc_dec2 tdc_pwr0 tdc_pwr1 tdc_pwr2 fesga_tdc

.ends fesga_osc
