# ------------------------------------------------------------------------------
# sta.tcl  Routed sequencer's timing at one corner, derated
# ------------------------------------------------------------------------------
read_liberty $::env(BUCINA_LIB)
read_db      $::env(BUCINA_ODB)
read_spef    $::env(BUCINA_SPEF)

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
# Late paths 5 % slower and early paths 5 % faster, cells and nets, clock
# network included. They are set ahead of the SDC, whose port budgets count
# from the derated mean clock arrival.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(BUCINA_SDC)
set_propagated_clock [all_clocks]

# Loads set by the SDC are timed only once the parasitics are read again
read_spef $::env(BUCINA_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4

puts "BUCINA setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "BUCINA hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "BUCINA cells $cells"
puts "BUCINA cell_area_um2 [format %.1f $area]"
puts "BUCINA die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
