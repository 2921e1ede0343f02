#-------------------------------------------------------------------------------
# report.tcl   routed checks and slack at one Liberty corner
#-------------------------------------------------------------------------------
read_liberty $env(LIBERTY)
read_db      $env(RESULTS)/6_final.odb
read_sdc     $env(SDC)
set_propagated_clock [all_clocks]
read_spef    $env(RESULTS)/6_final.spef

#-------------------------------------------------------------------------------
# Routing
#-------------------------------------------------------------------------------
proc count_markers {file} {
    set channel [open $file]
    set count [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    return $count
}

drt::check_drc -output_file $env(OUT)/drc.rpt
set drc_markers [count_markers $env(OUT)/drc.rpt]
set antenna_nets [check_antennas -report_file $env(OUT)/antenna.rpt]

# signal nets with two or more terminals and no wire
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted_nets }
}

#-------------------------------------------------------------------------------
# Timing
#-------------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $env(OUT)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $env(OUT)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(OUT)/electrical.rpt
check_setup -verbose

set channel [open $env(OUT)/electrical.rpt]
set electrical [regexp -all {\(VIOLATED\)} [read $channel]]
close $channel

set figures [open $env(OUT)/figures.txt w]
puts $figures "drc_markers = $drc_markers"
puts $figures "antenna_nets = $antenna_nets"
puts $figures "unrouted_nets = $unrouted_nets"
puts $figures "electrical_violations = $electrical"
puts $figures "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
close $figures
