#!/usr/bin/env tclsh
# Bench model: the phase model at one corner, with its parameters from block runs made in the
# same run, and the calibration RTL driving it.
#   1. benches/model_params.tcl: the T-F/F and EX-OR block runs at this corner (ngspice, the
#      corner's models and netlists from the sign-off): f_fr at codes 0, 32, 64, 96, 127 and
#      the injection parameters, written to $SIGNOFF_DIR/params.txt; its lines are printed.
#   2. benches/calbench/cal_tb.sv with +only_cal +cid: one calibration from reset (rtl/cal.sv
#      driving the model), then PRBS7 at the code reached and 31 identical digits.
# Prints, besides the block runs' lines,
#   cal_err_lsb = N      |final code - code whose model frequency lies nearest 4.8995 GHz|
#   cal_time_us = T      from the rising edge of enable to done
#   cid_drift_ui = D     |clock phase at the end of the 31 digits - its locked phase|
# Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_CORNER set). A failed block run, a compile error, a crash, a time-out, no done or no
# lock exits non-zero.
# Not built: templock_margin_mhz (stretch row; it needs block runs over 0-85 C).

proc fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set (run it from signoff)" }
}
set work $env(SIGNOFF_DIR)
file mkdir $work
set srcs [list [file join $root benches calbench cal_tb.sv] \
              [file join $root model tanlock_model.sv] [file join $root rtl cal.sv]]
foreach f [concat $srcs [list [file join $root benches model_params.tcl]]] {
    if {![file readable $f]} { fail "missing $f" }
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}

# 1. block runs
set params [file join $work params.txt]
file delete $params
if {[catch {exec tclsh [file join $root benches model_params.tcl] 2>@1} out]} {
    puts $out
    fail "block runs failed"
}
puts $out
if {![file readable $params]} { fail "the block runs wrote no $params" }

# 2. calibration and identical digits in the model
set vvp [file join $work cal_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$srcs 2>@1} out]} { fail "compile failed:\n$out" }
set log [file join $work cal.log]
set rc [catch {exec timeout 600 vvp -n $vvp +params=$params +only_cal +cid > $log 2>@1} err]
set fh [open $log]; set text [read $fh]; close $fh
puts -nonewline $text
if {$rc} { fail "vvp failed or timed out: $err" }
if {[regexp -line {^SUMMARY nodone$} $text]} { fail "no done within the bench's limit" }
if {![regexp -line {^SUMMARY cal_err_lsb=(\d+) cal_time_us=([0-9.]+)$} $text -> e t]} {
    fail "no calibration SUMMARY line"
}
if {[regexp -line {^SUMMARY nolock.*$} $text line]} { fail "the model did not lock: $line" }
if {![regexp -line {^SUMMARY cid_drift_ui=([0-9.]+)$} $text -> d]} { fail "no cid SUMMARY line" }
puts "cal_err_lsb = $e"
puts "cal_time_us = $t"
puts "cid_drift_ui = $d"
