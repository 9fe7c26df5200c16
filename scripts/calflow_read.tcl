# Violations left after detailed routing: the router's metric in its JSON log, checked
# against the violations listed in its DRC report when there is one.
proc read_route_violations {jf drc} {
    if {![file readable $jf]} { error "missing $jf" }
    set fh [open $jf]; set json [read $fh]; close $fh
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $json -> metric]} {
        error "no detailedroute__route__drc_errors in $jf"
    }
    if {[file exists $drc]} {
        set fh [open $drc]; set n [regexp -all -line {^\s*violation type:} [read $fh]]; close $fh
        if {$n != $metric} { error "$drc lists $n violations, the metric $metric" }
    }
    return $metric
}

# One corner's OpenSTA log as the bench's script writes it: "calflow setup S", "calflow hold
# H" (ns) and "calflow cells N"; an [ERROR line fails. Returns a dict setup hold cells.
proc read_sta_log {log} {
    if {![file readable $log]} { error "missing $log" }
    set fh [open $log]; set text [read $fh]; close $fh
    if {[regexp -line {^\[ERROR.*$} $text line]} { error "errors in $log: $line" }
    set r [dict create]
    foreach kind {setup hold} {
        if {![regexp -line "^calflow $kind (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> v]} {
            error "no $kind slack in $log"
        }
        dict set r $kind $v
    }
    if {![regexp -line {^calflow cells (\d+)$} $text -> cells]} { error "no cell count in $log" }
    dict set r cells $cells
    return $r
}
