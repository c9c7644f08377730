# ----------------------------------------------------------------------------
# timing.tcl
# Final timing, area and cells at one corner
# ----------------------------------------------------------------------------

# Environment: FESGA_ODB, FESGA_SPEF, FESGA_SDC and FESGA_LIB name the final
# layout, its parasitics, the constraints and the one Liberty of the corner.

# ---------------------------------------------------------------- load
read_db      $::env(FESGA_ODB)
read_liberty $::env(FESGA_LIB)
read_spef    $::env(FESGA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FESGA_SDC)
set_propagated_clock [all_clocks]

# The SDC sets port loads after the SPEF, which OpenSTA only applies once the
# SPEF is read again.
read_spef $::env(FESGA_SPEF)

# ---------------------------------------------------------------- checks
check_setup -verbose

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ---------------------------------------------------------------- area and cells
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach term [$master getMTerms] {
    if {[$term getSigType] ni {POWER GROUND}} { set signal 1; break }
  }
  if {!$signal} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unit [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die  [$block getDieArea]
puts "ctrl_cells = $cells"
puts "ctrl_cell_area_um2 = [format %.1f [expr {$cell_area / $unit / $unit}]]"
puts "ctrl_core_area_um2 = [format %.1f [expr {[$core dx] * [$core dy] / $unit / $unit}]]"
puts "ctrl_die_area_um2 = [format %.1f [expr {[$die dx] * [$die dy] / $unit / $unit}]]"
