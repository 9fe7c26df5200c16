#!/usr/bin/env tclsh

proc fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set (run it from signoff)" }
}
set work $env(SIGNOFF_DIR)
file mkdir $work
set srcs [list [file join $root benches calbench cal_tb.sv] \
              [file join $root model tanlock_model.sv] [file join $root rtl cal.sv]]
foreach f [concat $srcs [list [file join $root benches model_params params.tcl] \
                             [file join $root benches model_params modelrun.tcl] \
                             [file join $root benches model_params.tcl]]] {
    if {![file readable $f]} { fail "missing $f" }
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
source [file join $root benches model_params params.tcl]
source [file join $root benches model_params modelrun.tcl]

# Block runs of this run (benches/model_params.tcl) in folder sub, on the sign-off's header
# and netlist; their "name = number" lines as a dict. A failed block run fails the bench.
proc blocks {sub args} {
    global root work
    set dir [file join $work $sub]
    set log [file join $work $sub.log]
    set rc [catch {exec tclsh [file join $root benches model_params.tcl] -out $dir {*}$args > $log 2>@1} err]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc} { puts $text; fail "block runs $sub failed: $err" }
    foreach l [split $text \n] { if {[string match "note: ngspice core*" $l]} { puts "note: $sub: [string range $l 6 end]" } }
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] { dict set d $k $v }
    return $d
}

# 1. the phase model's parameters from block runs at this corner (the self-check at 3 Delta
# left out)
blocks blocks -check 0
set params [file join $work blocks params.txt]
if {[catch {read_params $params} par]} { fail $par }
# the table's codes of the transients (the file holds every code)
foreach c {0 32 64 96 127} { puts "fr_code${c}_mhz = [dict get $par fr $c]" }
foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} { puts "$k = [dict get $par $k]" }

# 2. calibration from reset (cal.sv driving the model), then PRBS7 at the code reached and 31
# identical digits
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
puts "cal_err_lsb = $e"
puts "cal_time_us = $t"
# a model that does not lock to PRBS7 at the code reached gives no cid figure (the row fails)
if {[regexp -line {^SUMMARY nolock.*$} $text line]} {
    puts "note: the model did not lock at the code reached ($line): no cid_drift_ui"
} elseif {![regexp -line {^SUMMARY cid_drift_ui=([0-9.]+)$} $text -> d]} {
    fail "no cid SUMMARY line"
} else {
    puts "cid_drift_ui = $d"
}

# 3. the temperature stretch, at tt alone (the row's corner): calibrated at 27 C, the code
# kept. Block runs at that code at 0 and 85 C, and its table deck at 27 C (the injection
# parameters at 27 C are step 1's); every parameter linear in temperature between the three,
# at 0, 5, ... 85 C.
if {$env(SIGNOFF_CORNER) eq "tt"} {
    if {![regexp -line {^RESULT code (\d+) best (\d+) } $text -> code27]} { fail "cal.log: no final code" }
    set r27 [blocks t27 -code $code27 -inject 0]
    if {![dict exists $r27 fr_code${code27}_mhz]} { fail "t27: no frequency at code $code27" }
    set tp [dict create 27 [dict merge $par [dict create fr [dict create 0 [dict get $r27 fr_code${code27}_mhz]]]]]
    foreach temp {0 85} {
        set rt [blocks t$temp -code $code27 -check 0 -temp $temp]
        if {![dict exists $rt fr_code${code27}_mhz]} { fail "t$temp: no frequency at code $code27" }
        if {[catch {read_params [file join $work t$temp params.txt]} p]} { fail $p }
        # f_fr from the table deck, as at 27 C
        dict set p fr [dict create 0 [dict get $rt fr_code${code27}_mhz]]
        dict set tp $temp $p
    }
    set worst ""
    foreach temp {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85} {
        set p [temp_interp $tp $temp]
        set tf [file join $work temp params_$temp.txt]
        file mkdir [file dirname $tf]
        write_flat_params $tf $p "tt at $temp C, code $code27: linear in temperature between block runs at 0, 27 and 85 C"
        if {[catch {templock_at $root $tf [read_params $tf] $code27 [file join $work temp]} r]} {
            fail "temperature $temp C: $r"
        }
        puts [format "templock %2d C: %s" $temp [dict get $r line]]
        if {$worst eq "" || [dict get $r margin] < $worst} { set worst [dict get $r margin] }
        if {![info exists worste] || [dict get $r edge_margin] < $worste} { set worste [dict get $r edge_margin] }
    }
    puts [format "templock_margin_mhz = %.1f" $worst]
    puts [format "templock_edge_margin_mhz = %.1f" $worste]
}
