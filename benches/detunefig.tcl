#!/usr/bin/env tclsh

proc fail {msg} { puts stderr "detunefig: $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
# model_lock
source [file join $root benches model_params modelrun.tcl]
set dir [expr {$argc > 0 ? [lindex $argv 0] : ([info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "")}]
if {$dir eq ""} { fail "no run folder (argument or SIGNOFF_DIR)" }
set dir [file normalize $dir]
foreach v {SIGNOFF_CORNER SIGNOFF_DETUNE_MHZ} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v not set" }
}
set corner $::env(SIGNOFF_CORNER)
set detune $::env(SIGNOFF_DETUNE_MHZ)
if {![string is double -strict $detune]} { fail "SIGNOFF_DETUNE_MHZ is not a number: $detune" }
foreach tool {iverilog vvp} { if {[auto_execok $tool] eq ""} { fail "$tool not found" } }

# 1. the transistors
set lockfig [file join $root benches lockfig.tcl]
if {[catch {exec tclsh $lockfig $dir 2>@1} out]} { puts $out; fail "lockfig failed on $dir" }
puts $out
if {[catch {lockfig_figures $out} tr]} { fail $tr }
if {![dict exists $tr mean_phase_ui]} { fail "lockfig printed no mean_phase_ui" }

# 2. code, its free-running frequency (the run's trim reading) and the detuning
set log [file join $dir run.log]
if {![file readable $log]} { fail "missing $log" }
set fh [open $log]; set text [read $fh]; close $fh
if {![regexp -line {^trim: final code (\d+) f_mhz (\S+) step_mhz \S+ ok 1$} $text -> code ftrim]} {
    fail "run.log: no trim line with a final code"
}
if {![string is double -strict $ftrim]} { fail "run.log: trim frequency $ftrim is not a number" }
if {![regexp -line {^detune: f_fr \S+ MHz, UI \S+ s, mismatch kept 1$} $text]} {
    fail "run.log: the run did not keep its mismatch sample, or no detune line"
}

set fh [open [file join $dir lock_par.txt]]; set ptext [read $fh]; close $fh
set pv [regexp -all -inline {\S+} $ptext]
if {[llength $pv] != 6} { fail "lock_par.txt: 3 lines of index and value wanted" }
lassign [list [lindex $pv 1] [lindex $pv 3] [lindex $pv 5]] uit tdata tend
foreach x [list $uit $tdata $tend] { if {![string is double -strict $x]} { fail "lock_par.txt: not a number: $x" } }

# 3. the model's injection parameters from block runs at this code, on this run's corner and
# netlists (the corner's lines of run.sp before its cells, and cells.spice), never fitted to
# this run; f_fr at the code is the run's trim reading
set deck [file join $dir run.sp]
set cells [file join $dir cells.spice]
foreach f [list $deck $cells] { if {![file readable $f]} { fail "missing $f" } }
set fh [open $deck]; set dtext [read $fh]; close $fh
set hdr {}
set found 0
foreach l [split $dtext \n] {
    if {[regexp -nocase {^\.include\s+cells\.spice\s*$} $l]} { set found 1; break }
    lappend hdr $l
}
if {!$found || [regexp -all -line {^\.temp\s} [join $hdr \n]] != 1 || ![regexp -line {^\.lib\s} [join $hdr \n]]} {
    fail "run.sp: no corner header (.lib and one .temp) before .include cells.spice"
}
set bdir [file join $dir blocks]
file mkdir $bdir
set header [file join $bdir header.spice]
set fh [open $header w]; puts $fh [join $hdr \n]; close $fh
set blog [file join $dir blocks.log]
if {[catch {exec tclsh [file join $root benches model_params.tcl] -code $code -fr $ftrim -check 0 \
                -header $header -netlist $cells -out $bdir -corner $corner > $blog 2>@1} err]} {
    set fh [open $blog]; puts [read $fh]; close $fh
    fail "block runs failed: $err"
}
set fh [open $blog]; set btext [read $fh]; close $fh
if {[regexp -line {^note: ngspice core time (\S+) s} $btext -> bs]} { puts "note: block runs took $bs core-seconds" }
set pfile [file join $bdir params.txt]
if {[catch {read_params $pfile} par]} { fail $par }
foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} { puts "model_$k = [dict get $par $k]" }

# 4, 5. the model at the same code, detuning, t_data and t_end, and its error modulo 1 UI
if {[catch {model_against $root $pfile $par $code $detune $tdata $tend [file join $dir model] \
                [dict get $tr mean_phase_ui]} md]} {
    fail "model: $md"
}
puts [format "model_fr_mhz = %.2f" [dict get $md fr_mhz]]
puts [format "model_ui_ps = %.4f" [dict get $md ui_ps]]
puts "model_code = $code"
foreach k {period_err_pct phase_drift_ui mean_phase_ui} { puts "model_$k = [dict get $md $k]" }
if {[dict get $md err] eq ""} {
    puts "note: the model is not locked by the window: no model_err_ui"
} else {
    puts [format "model_err_ui = %.4f" [dict get $md err]]
}
