#!/usr/bin/env tclsh
# Figures of bench detune (Tanlock specification, section Definitions: detuning, model
# error): the lock figures of the transistor run (benches/lockfig.tcl on the run folder), then
# the phase model at the same corner, code and detuning, and model_err_ui.
#
#   1. lockfig.tcl RUN_FOLDER: period_err_pct, phase_drift_ui, ddj_rms_ps, mean_phase_ui,
#      window_start_ns of the transistors, printed as they come.
#   2. The code that the run's trim search reached ("trim: final code C" in run.log) and the
#      detuning (SIGNOFF_DETUNE_MHZ); the run must have kept its mismatch sample ("mismatch
#      kept 1").
#   3. The corner's parameters, model/params/CORNER.txt (`make model_params`: block runs,
#      never fitted to this run), whose fingerprint must be that of the project's files now.
#   4. The model (model/tanlock_model.sv in benches/model_params/model_tb.sv, run by model_lock
#      of benches/model_params/modelrun.tcl): its own
#      free-running frequency at the code, fr_m (linear between the table's codes), the bit
#      rate 2 (fr_m + detune), the PRBS7 transitions of the transistor run
#      (tests/cases/prbs7.spice) from the same t_data, run to the same t_end; its clock edges
#      written as a clock waveform into RUN_FOLDER/model/ and read by lockfig.tcl with the
#      model's UI: model_period_err_pct, model_phase_drift_ui, model_mean_phase_ui.
#   5. model_err_ui = |model_mean_phase_ui - mean_phase_ui| taken modulo 1 UI (the distance to
#      the nearest whole UI: the two lock states lie 1 UI apart).
# A missing or garbled input, a stale parameter file, a compile error or a crash exits 1. A
# model that does not lock by the window (period error over 0.1 % or phase drift 0.05 UI or
# more) prints a note and no model_err_ui.
#
# Usage: tclsh benches/detunefig.tcl [RUN_FOLDER]   (default: $SIGNOFF_DIR; the corner and the
# detuning from SIGNOFF_CORNER and SIGNOFF_DETUNE_MHZ)

proc fail {msg} { puts stderr "detunefig: $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params params.tcl]
# model_lock
source [file join $root benches model_params modelrun.tcl]
set dir [expr {$argc > 0 ? [lindex $argv 0] : ([info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "")}]
if {$dir eq ""} { fail "no run folder (argument or SIGNOFF_DIR)" }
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

# 2. code and detuning
set log [file join $dir run.log]
if {![file readable $log]} { fail "missing $log" }
set fh [open $log]; set text [read $fh]; close $fh
if {![regexp -line {^trim: final code (\d+) f_mhz \S+ step_mhz \S+ ok 1$} $text -> code]} {
    fail "run.log: no trim line with a final code"
}
if {![regexp -line {^detune: f_fr \S+ MHz, UI \S+ s, mismatch kept 1$} $text]} {
    fail "run.log: the run did not keep its mismatch sample, or no detune line"
}

# 3. parameters
set pfile [file join $root model params $corner.txt]
if {[catch {read_params $pfile} par]} { fail $par }
if {[catch {params_fingerprint $root} fp]} { fail $fp }
if {[dict get $par fingerprint] ne $fp} {
    fail "$pfile was made from other sources (fingerprint [dict get $par fingerprint], now $fp): run make model_params"
}

# 4. the model
lassign {} ui tdata tend
set fh [open [file join $dir lock_par.txt]]; set ptext [read $fh]; close $fh
set pv [regexp -all -inline {\S+} $ptext]
if {[llength $pv] != 6} { fail "lock_par.txt: 3 lines of index and value wanted" }
lassign [list [lindex $pv 1] [lindex $pv 3] [lindex $pv 5]] uit tdata tend
foreach x [list $uit $tdata $tend] { if {![string is double -strict $x]} { fail "lock_par.txt: not a number: $x" } }
if {[catch {model_lock $root $pfile $par $code $detune $tdata $tend [file join $dir model]} md]} {
    fail "model: $md"
}
puts [format "model_fr_mhz = %.2f" [dict get $md fr_mhz]]
puts [format "model_ui_ps = %.4f" [dict get $md ui_ps]]
puts "model_code = $code"
foreach k {period_err_pct phase_drift_ui mean_phase_ui} { puts "model_$k = [dict get $md $k]" }

# 5. the model error
if {[dict get $md period_err_pct] > 0.1 || [dict get $md phase_drift_ui] >= 0.05} {
    puts "note: the model is not locked by the window: no model_err_ui"
    exit 0
}
set d [expr {[dict get $md mean_phase_ui] - [dict get $tr mean_phase_ui]}]
puts [format "model_err_ui = %.4f" [expr {abs($d - round($d))}]]
