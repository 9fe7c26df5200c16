#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
source [file join $root benches model_params modelrun.tcl]
proc fail {msg} { puts stderr "model_lockedges: $msg"; exit 1 }
# Usage: tclsh scripts/model_lockedges.tcl RUN_FOLDER [--corners LIST]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set pos {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--corners"} { incr i; if {$i >= $argc} { fail "--corners needs a list" }; set corners [lindex $argv $i] } \
    elseif {[string match -* $a]} { fail "unknown option $a" } else { lappend pos $a }
}
if {[llength $pos] != 1} { fail "usage: RUN_FOLDER \[--corners LIST\]" }
set run [lindex $pos 0]
if {[catch {params_fingerprint $root} fp]} { fail $fp }
set work [file join $root build model_lockedges]
file delete -force $work
foreach c $corners {
    # the code that bench detune's trim search reached at this corner
    # (RUN_FOLDER/detune/CORNER_detune_mhz_40/run.log); the committed parameters, fingerprint checked
    if {[catch {detune_run_code $run $c} rc]} { fail $rc }
    set code [dict get $rc code]
    set pfile [file join $root model params $c.txt]
    if {[catch {checked_params $root $c $fp} p]} { fail $p }
    # edge_search from +-40 MHz towards +-400 MHz in 7 steps (2.8 MHz), the detune bench's
    # window, from the model's own f_fr
    if {[catch {model_range $root $pfile $p $code 5e-9 45e-9 [file join $work $c] 7} r]} { fail "$c: $r" }
    puts [format "%s code %d: edges %+.1f / %+.1f MHz, half-range %.1f, centre %+.1f" $c $code \
              [dict get $r lo] [dict get $r hi] [dict get $r halfrange] [dict get $r centre]]
}
file delete -force $work
