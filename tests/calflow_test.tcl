#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts calflow_read.tcl]
# Usage: tclsh tests/calflow_test.tcl [WORKDIR]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests calflow]}]]
file mkdir $work
set failed 0
proc check {name ok detail} {
    global failed
    if {$ok} { puts "PASS $name ($detail)" } else { puts "FAIL $name ($detail)"; incr failed }
}
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# ---- routing violations ------------------------------------------------------------------
set viol "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.Spacing\n  srcs: net3\nviolation type: Short\n  srcs: net4\n"
foreach {name json rpt want} [list \
    clean        {{"detailedroute__route__drc_errors": 0, "x": 1}} "" 0 \
    three        {{"a": 2, "detailedroute__route__drc_errors": 3}} $viol 3 \
    no_report    {{"detailedroute__route__drc_errors": 0}} none 0] {
    write $work/$name.json $json
    file delete $work/$name.rpt
    if {$rpt ne "none"} { write $work/$name.rpt $rpt }
    set rc [catch {read_route_violations $work/$name.json $work/$name.rpt} v]
    check route_$name [expr {!$rc && $v == $want}] [expr {$rc ? "error: $v" : "$v against $want"}]
}
foreach {name json rpt} [list \
    report_disagrees {{"detailedroute__route__drc_errors": 2}} $viol \
    no_metric        {{"detailedroute__route__wirelength": 2}} "" \
    garbled_metric   {{"detailedroute__route__drc_errors": "n/a"}} ""] {
    write $work/$name.json $json
    write $work/$name.rpt $rpt
    set rc [catch {read_route_violations $work/$name.json $work/$name.rpt} v]
    check route_$name $rc [expr {$rc ? "fails: $v" : "read $v"}]
}
set rc [catch {read_route_violations $work/none.json $work/none.rpt} v]
check route_missing $rc [expr {$rc ? "fails" : "read $v"}]

# ---- timing logs -------------------------------------------------------------------------
write $work/sta_a.log "OpenROAD banner\ncalflow cells 4206\ncalflow setup 0.7763\ncalflow hold -0.0120\n"
write $work/sta_b.log "calflow hold 0.2585\ncalflow setup 1.3860\ncalflow cells 880\n"
foreach {name s h c} {sta_a 0.7763 -0.0120 4206  sta_b 1.3860 0.2585 880} {
    set rc [catch {read_sta_log $work/$name.log} r]
    set ok [expr {!$rc && [dict get $r setup] == $s && [dict get $r hold] == $h && [dict get $r cells] == $c}]
    check $name $ok [expr {$rc ? "error: $r" : $r}]
}
foreach {name text} {
    sta_error     "calflow cells 1\ncalflow setup 0.5\ncalflow hold 0.1\n\[ERROR STA-0001\] something\n"
    sta_no_hold   "calflow cells 1\ncalflow setup 0.5\n"
    sta_inf       "calflow cells 1\ncalflow setup INF\ncalflow hold 0.1\n"
    sta_no_cells  "calflow setup 0.5\ncalflow hold 0.1\n"
} {
    write $work/$name.log $text
    set rc [catch {read_sta_log $work/$name.log} r]
    check $name $rc [expr {$rc ? "fails: $r" : "read $r"}]
}
set rc [catch {read_sta_log $work/none.log} r]
check sta_missing $rc [expr {$rc ? "fails" : "read $r"}]

puts "calflow_test: $failed failed"
exit [expr {$failed ? 1 : 0}]
