# ----------------------------------------------------------------------------
# ctrl_power.tcl
# Power of fesga_ctrl with its clock tree, from its activity
# ----------------------------------------------------------------------------

read_liberty $::env(FESGA_LIB)
read_db $::env(FESGA_ODB)
source $::env(FESGA_RC)

# ---------------------------------------------------------------- clocks
create_clock -name clk     -period $::env(FESGA_CLOCK_NS)     [get_ports clk]
create_clock -name act_clk -period $::env(FESGA_ACTUATION_NS) [get_ports act_clk]
set_clock_groups -asynchronous -group {clk} -group {act_clk}
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- wires and activity
# A placed design takes placement estimates, a routed one its extraction.
if {$::env(FESGA_SPEF) eq ""} {
  estimate_parasitics -placement
} else {
  read_spef $::env(FESGA_SPEF)
}
read_vcd -scope $::env(FESGA_VCD_SCOPE) $::env(FESGA_VCD)

# ---------------------------------------------------------------- figures
report_power -digits 6

# design_power gives internal, switching, leakage and total power for the
# whole design, then the same four for each group in the order of the report.
set power  [sta::design_power [sta::cmd_scene]]
set groups {total sequential combinational clock}
for {set k 0} {$k < [llength $groups]} {incr k} {
  set group [lindex $groups $k]
  puts [format "%s_internal_w = %.6e"  $group [lindex $power [expr {4 * $k}]]]
  puts [format "%s_switching_w = %.6e" $group [lindex $power [expr {4 * $k + 1}]]]
  puts [format "%s_leakage_w = %.6e"   $group [lindex $power [expr {4 * $k + 2}]]]
  puts [format "%s_power_w = %.6e"     $group [lindex $power [expr {4 * $k + 3}]]]
}
puts "instances = [llength [get_cells *]]"
puts "clock_gates = [llength [get_cells -filter {ref_name =~ *dlclkp*} *]]"
