#!/usr/bin/env tclsh
# Bench model: the phase model with the calibration at one corner. The model runs the corner's
# frequency table (tests/cases/ftable_CORNER.txt, written by scripts/ftables.tcl from
# whole-macro readings), and the calibration RTL runs one calibration from reset
# (benches/calbench/cal_tb.sv, +only_cal). Prints
#   cal_err_lsb = N       |final code - code whose table frequency lies nearest 4.8995 GHz|
#   cal_time_us = T       from the rising edge of enable to done
# The corner comes from SIGNOFF_CORNER (or the first argument). A missing table, a compile
# error, a crash, a time-out or no SUMMARY line exits non-zero and prints no figure.
# Not built yet: cid_drift_ui and templock_margin_mhz (they need the injection parameters from
# block runs).

proc fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

set root [pwd]
if {$argc > 0} {
    set corner [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} {
    set corner $env(SIGNOFF_CORNER)
} else {
    fail "no corner (SIGNOFF_CORNER or an argument)"
}
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
                ? $env(SIGNOFF_DIR) : [file join $root build model $corner]}]
file mkdir $work
set table [file join $root tests cases ftable_$corner.txt]
set srcs [list [file join $root benches calbench cal_tb.sv] \
              [file join $root model tanlock_model.sv] [file join $root rtl cal.sv]]
foreach f [concat $srcs [list $table]] {
    if {![file readable $f]} { fail "missing $f" }
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

set vvp [file join $work cal_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$srcs 2>@1} out]} { fail "compile failed:\n$out" }
set log [file join $work cal.log]
set rc [catch {exec timeout 300 vvp -n $vvp +params=$table +only_cal > $log 2>@1} err]
set fh [open $log]; set text [read $fh]; close $fh
puts -nonewline $text
if {$rc} { fail "vvp failed or timed out: $err" }
if {[regexp -line {^SUMMARY nodone$} $text]} { fail "no done within the bench's limit" }
if {![regexp -line {^SUMMARY cal_err_lsb=(\d+) cal_time_us=([0-9.]+)$} $text -> e t]} {
    fail "no SUMMARY line"
}
puts "cal_err_lsb = $e"
puts "cal_time_us = $t"
