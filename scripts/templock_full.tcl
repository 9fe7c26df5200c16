#!/usr/bin/env tclsh

# The temperature stretch from the full sweep: the model at one code (calibrated at 27 C) with
# the committed parameters of every temperature, 0-85 C in steps of 5 C (model/params/temp,
# `make model_params_temp`, fingerprints checked), f_fr read from each temperature's table at
# the code. Bench model reads the same figure from block runs at 0, 27 and 85 C alone; this
# is the check of that interpolation. Prints a line a temperature and the least margin.
#   tclsh scripts/templock_full.tcl CODE
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
source [file join $root benches model_params modelrun.tcl]
proc fail {msg} { puts stderr "templock_full: $msg"; exit 1 }
if {$argc != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 0 || [lindex $argv 0] > 127} {
    fail "usage: CODE (0..127)"
}
set code [lindex $argv 0]
if {[catch {params_fingerprint $root} fp]} { fail $fp }
set work [file join $root build templock_full]
file delete -force $work
file mkdir $work
set worst ""
foreach temp {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85} {
    if {[catch {checked_params $root [file join temp tt_$temp] $fp} p]} { fail $p }
    set f [fr_interp [dict get $p fr] $code]
    dict set p fr [dict create 0 $f]
    set tf [file join $work params_$temp.txt]
    write_flat_params $tf $p "tt at $temp C, code $code: model/params/temp/tt_$temp.txt"
    if {[catch {templock_at $root $tf [read_params $tf] $code [file join $work m]} r]} { fail "$temp C: $r" }
    puts [format "templock %2d C: %s" $temp [dict get $r line]]
    if {$worst eq "" || [dict get $r margin] < $worst} { set worst [dict get $r margin] }
}
puts [format "templock_margin_mhz = %.1f (full sweep, code %d)" $worst $code]
file delete -force $work
