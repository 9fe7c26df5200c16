#!/usr/bin/env tclsh

proc fail {msg} {
    puts stderr "calflow: $msg"
    exit 1
}
source [file join [file dirname [file normalize [info script]]] calflow_read.tcl]

set root [pwd]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set build [file normalize [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
                                 ? $env(SIGNOFF_DIR) : "build/calflow"}]]
set config [file normalize flow/cal/config.mk]
if {![file exists $config]} { fail "no $config (run from the project's root)" }
if {![info exists env(CAL_RTL)] && ![file exists rtl/cal.sv]} { fail "no rtl/cal.sv" }

set results $build/results
set logs    $build/logs
set reports $build/reports
# The flow's make rules miss changes to config.mk: start afresh each time.
foreach d [list $results $logs $reports $build/objects] { file delete -force $d }
file mkdir $build
if {![info exists env(NUM_CORES)]} { set env(NUM_CORES) 2 }
set env(FLOW_HOME) $flow_home
set dirs [list WORK_HOME=$build RESULTS_DIR=$results LOG_DIR=$logs \
              REPORTS_DIR=$reports OBJECTS_DIR=$build/objects]
# CAL_RTL names another source of module cal (a stand-in while the RTL is written).
if {[info exists env(CAL_RTL)]} { lappend dirs VERILOG_FILES=[file normalize $env(CAL_RTL)] }

set flowlog $build/flow.log
if {[catch {exec make -f $flow_home/Makefile DESIGN_CONFIG=$config {*}$dirs \
                $logs/6_report.log $results/6_final.sdc >& $flowlog} err]} {
    fail "the flow failed (log: $flowlog): [lindex [split $err \n] end]"
}

set odb  $results/6_final.odb
set sdc  $results/6_final.sdc
set spef $results/6_final.spef
foreach f [list $odb $sdc $spef] {
    if {![file readable $f]} { fail "missing $f" }
}

# Violations left after detailed routing: the router's metric, checked against its report.
if {[catch {read_route_violations $logs/5_2_route.json $reports/5_route_drc.rpt} metric]} {
    fail $metric
}

# each extreme corner alone, with 5 % derates early and late on cells and nets
set libdir $flow_home/platforms/ihp-sg13g2/lib
set libs [dict create \
    slow $libdir/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $libdir/sg13g2_stdcell_fast_1p32V_m40C.lib]

set figures [list route_violations $metric]
set cells ""
dict for {corner lib} $libs {
    set script $build/sta_$corner.tcl
    set fh [open $script w]
    puts $fh [join [list \
        "read_db {$odb}" \
        "read_liberty {$lib}" \
        "read_sdc {$sdc}" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef {$spef}" \
        "set_timing_derate -late 1.05 -cell_delay" \
        "set_timing_derate -late 1.05 -net_delay" \
        "set_timing_derate -early 0.95 -cell_delay" \
        "set_timing_derate -early 0.95 -net_delay" \
        "puts \"calflow cells \[llength \[get_cells *\]\]\"" \
        "puts \"calflow setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
        "puts \"calflow hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
        "report_checks -path_delay max -format end -group_path_count 5" \
        "report_checks -path_delay min -format end -group_path_count 5" \
        ] \n]
    close $fh
    set log $build/sta_$corner.log
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $log} err]} {
        fail "openroad failed at $corner (log: $log)"
    }
    if {[catch {read_sta_log $log} sta]} { fail "$corner: $sta" }
    foreach kind {setup hold} { lappend figures ${kind}_slack_${corner}_ns [dict get $sta $kind] }
    set cells [dict get $sta cells]
}

puts stderr "calflow: $cells instances placed, fill and taps included"
foreach {name value} $figures { puts "$name = $value" }
