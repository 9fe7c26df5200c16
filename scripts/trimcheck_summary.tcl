#!/usr/bin/env tclsh
proc fail {msg} { puts stderr "trimcheck_summary: $msg"; exit 1 }
if {$argc < 2} { fail "usage: OUT LABEL=RUN_LOG ..." }
set out [lindex $argv 0]
set names {code_binary code_secant code_diff passes_binary passes_secant f_binary_mhz f_secant_mhz ok_binary ok_secant}
set ints {code_binary code_secant code_diff passes_binary passes_secant ok_binary ok_secant}
set lines {}
set nb 0; set ns 0; set ndiff 0
foreach arg [lrange $argv 1 end] {
    if {![regexp {^([A-Za-z0-9_.]+)=(.+)$} $arg -> label log]} { fail "bad argument $arg" }
    if {![file isfile $log]} { fail "$label: no $log" }
    set f [open $log r]; set text [read $f]; close $f
    set v [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_]+) = (\S+)\s*$} $line -> k x] && $k in $names} { dict set v $k $x }
    }
    foreach k $names {
        if {![dict exists $v $k]} { fail "$label: no $k in $log" }
        set x [dict get $v $k]
        if {$k in $ints ? ![string is integer -strict $x] : ![string is double -strict $x]} {
            fail "$label: $k is not a number: $x"
        }
    }
    dict with v {}
    if {$code_diff != $code_secant - $code_binary} { fail "$label: code_diff $code_diff, codes $code_secant - $code_binary" }
    lappend lines [format "%-13s code binary %3d secant %3d diff %+d  passes binary %2d secant %2d  f_mhz binary %s secant %s  ok %d %d" \
        $label $code_binary $code_secant $code_diff $passes_binary $passes_secant $f_binary_mhz $f_secant_mhz $ok_binary $ok_secant]
    incr nb $passes_binary; incr ns $passes_secant
    if {$code_diff != 0} { incr ndiff }
}
lappend lines [format "total: %d runs, %d with a different code; simulations binary %d, secant %d (%.0f %% fewer)" \
    [expr {$argc - 1}] $ndiff $nb $ns [expr {$nb > 0 ? 100.0*($nb - $ns)/$nb : 0}]]
file mkdir [file dirname $out]
set f [open $out w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
