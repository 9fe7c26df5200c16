#!/usr/bin/env tclsh

proc fail {msg} {
    puts stderr "calbench: $msg"
    exit 1
}

set root [pwd]
# Usage: tclsh benches/calbench.tcl [RTL]   (RTL: another source of module cal, for fault tests)
set rtl [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root rtl cal.sv]}]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
                ? $env(SIGNOFF_DIR) : [file join $root build calbench]}]
file mkdir $work
# each corner's frequency table, and two with the target exactly at code 0 and at code 127
set tables {ftable_tt.txt ftable_ss_cold.txt ftable_ss_hot.txt ftable_ff_cold.txt ftable_ff_hot.txt
            ftable_edge0.txt ftable_edge127.txt}
set srcs [list [file join $root benches calbench cal_tb.sv] \
              [file join $root model tanlock_model.sv] $rtl]
foreach f [concat $srcs [lmap t $tables {file join $root tests cases $t}]] {
    if {![file readable $f]} { fail "missing $f" }
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

set vvp [file join $work cal_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$srcs 2>@1} out]} {
    fail "compile failed:\n$out"
}

set failures 0
set unknown 0
foreach t $tables {
    set log [file join $work [file rootname $t].log]
    # A run takes about 25 s; 300 s is a hang.
    set rc [catch {exec timeout 300 vvp -n $vvp +params=[file join $root tests cases $t] \
                       > $log 2>@1} err]
    set fh [open $log]; set text [read $fh]; close $fh
    puts "---- $t"
    puts -nonewline $text
    if {$rc} { fail "$t: vvp failed or timed out: $err" }
    if {[regexp -line {^(FATAL|ERROR|.*\$fatal)} $text]} { fail "$t: a fatal message in the run" }
    if {![regexp -line {^SUMMARY failures=(\d+) unknown_after_reset=(\d+)$} $text -> f u]} {
        fail "$t: no SUMMARY line"
    }
    set nfail [regexp -all -line {^FAIL } $text]
    if {$nfail != $f} { fail "$t: $nfail FAIL lines against failures=$f" }
    incr failures $f
    incr unknown $u
}
puts "failures = $failures"
puts "unknown_after_reset = $unknown"
