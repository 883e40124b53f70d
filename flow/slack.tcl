# one corner a session, as sign-off reads it
foreach name {FLOW_RESULTS FLOW_LIBERTY FRONTEND_SDC} {
    if {![info exists ::env($name)]} { error "slack.tcl: $name is not set" }
}
foreach path [list $::env(FLOW_RESULTS)/6_final.odb $::env(FLOW_RESULTS)/6_final.spef {*}$::env(FLOW_LIBERTY) $::env(FRONTEND_SDC)] {
    if {![file isfile $path]} { error "slack.tcl: $path does not exist" }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(FLOW_LIBERTY) { read_liberty $library }
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FRONTEND_SDC)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -min_pulse_width -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# worst path into the register and out to the macro
report_checks -path_delay max -from [all_inputs -no_clocks] -format full_clock_expanded -digits 4
report_checks -path_delay max -to [all_outputs] -format full_clock_expanded -digits 4

# logic and clock cells, without fill and tap cells
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cell count $cells"
puts [format "cell area %.2f" $area]
