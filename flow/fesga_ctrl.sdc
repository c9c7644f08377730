# ----------------------------------------------------------------------------
# fesga_ctrl.sdc
# Clocks, ports and derates of fesga_ctrl
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clocks
# osc_out reaches 40 MHz with a shorted gauge
create_clock -name clk     -period  25.0 [get_ports clk]
create_clock -name act_clk -period 500.0 [get_ports act_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# act_clk is asynchronous to clk. Every path between them passes a
# synchroniser (act_sync, probe_sync1, echo_sample), so the two are
# asynchronous groups.
set_clock_groups -asynchronous -group {clk} -group {act_clk}

# ---------------------------------------------------------------- drive and load
set clk_inputs  [get_ports {rst_n enable tdc_dec[*]}]
set clk_outputs [get_ports {tdc_sync tdc_meas tdc_cal tdc_arm[*] tdc_clr[*] tdc_dac[*]
                            vf up_down chop result[*] valid done overflow}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- port budgets
# The analog block beside the controller takes half the period on its side of every port.
set clk_at [at_mean_arrival clk]
set act_at [at_mean_arrival act_clk]

set_input_delay  {*}$clk_at -max 12.5  $clk_inputs
set_input_delay  {*}$clk_at -min  1.25 $clk_inputs
set_output_delay {*}$clk_at -max 12.5  $clk_outputs
set_output_delay {*}$clk_at -min  0.0  $clk_outputs

set_input_delay  {*}$act_at -max 250.0 -add_delay [get_ports rst_n]
set_input_delay  {*}$act_at -min  1.25 -add_delay [get_ports rst_n]
set_output_delay {*}$act_at -max 250.0 [get_ports osc_dead]
set_output_delay {*}$act_at -min  0.0  [get_ports osc_dead]

# ---------------------------------------------------------------- asynchronous inputs
# enable and rst_n change at any time against both clocks and are captured
# by two-flop synchronisers, so they keep the setup and recovery bound of the
# port budget and have no hold or removal check.
set_false_path -hold -from [get_ports {enable rst_n}]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
