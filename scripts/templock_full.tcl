#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
source [file join $root benches model_params modelrun.tcl]
proc fail {msg} { puts stderr "templock_full: $msg"; exit 1 }
if {$argc != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 0 || [lindex $argv 0] > 127} {
    fail "usage: CODE (0..127)"
}
# tclsh scripts/templock_full.tcl CODE: the stretch at CODE from every committed temperature's
# parameters (model/params/temp), f_fr from each temperature's table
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
