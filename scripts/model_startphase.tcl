#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
source [file join $root benches model_params modelrun.tcl]
proc fail {msg} { puts stderr "model_startphase: $msg"; exit 1 }

# Usage: tclsh scripts/model_startphase.tcl RUN_FOLDER [--corners LIST]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set pos {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--corners"} {
        incr i
        if {$i >= $argc} { fail "--corners needs a list" }
        set corners [lindex $argv $i]
    } elseif {[string match -* $a]} {
        fail "unknown option $a"
    } else {
        lappend pos $a
    }
}
if {[llength $pos] != 1} { fail "usage: RUN_FOLDER \[--corners LIST\]" }
set run [lindex $pos 0]
if {[catch {params_fingerprint $root} fp]} { fail $fp }
set work [file join $root build model_startphase]
file delete -force $work

set bad 0
foreach c $corners {
    # the code that bench detune's trim search reached at this corner
    # (RUN_FOLDER/detune/CORNER_detune_mhz_40/run.log); the committed parameters, fingerprint checked
    if {[catch {detune_run_code $run $c} rc]} { fail $rc }
    set code [dict get $rc code]
    set pfile [file join $root model params $c.txt]
    if {[catch {checked_params $root $c $fp} p]} { fail $p }
    foreach d {-40 0 40} {
        set phs {}; set nlock 0
        # the data start moved over 2 UI in 8 steps, t_data = 5 ns + k UI / 4; the window 40 ns after it
        for {set k 0} {$k < 8} {incr k} {
            # the UI of this detuning, as model_lock sets it
            set uim [expr {1.0 / (2 * ([fr_interp [dict get $p fr] $code] + $d) * 1e6)}]
            set tdata [expr {5e-9 + $k * $uim / 4}]
            if {[catch {model_lock $root $pfile $p $code $d $tdata [expr {$tdata + 40e-9}] \
                            [file join $work $c]} md]} {
                fail "$c at $d MHz, start $k: $md"
            }
            set ph [expr {fmod([dict get $md mean_phase_ui], 1.0)}]
            if {[dict get $md period_err_pct] <= 0.1 && [dict get $md phase_drift_ui] < 0.05} {
                incr nlock; lappend phs $ph; set st locked
            } else {
                set st unlocked; incr bad
            }
            puts [format "%s %+d %d %s %.4f" $c $d $k $st $ph]
        }
        # the spread: the locked phases' largest circular distance from their circular mean,
        # modulo 1 UI; 0.05 UI or more is a start phase that lands in another state than the
        # two 1 UI apart
        set w [expr {[llength $phs] ? [spread_mod1 $phs] : 1.0}]
        if {$w >= 0.05} { incr bad }
        puts [format "%s %+d MHz: %d of 8 start phases locked, locked phase spread %.4f UI (modulo 1 UI)" $c $d $nlock $w]
    }
}
file delete -force $work
if {$bad} { puts "model_startphase: $bad misses"; exit 1 }
puts "model_startphase: every start phase locked, every spread under 0.05 UI"
