#!/usr/bin/env tclsh
# Bench model: the phase model at one corner, with its parameters from block runs, and the
# calibration RTL driving it.
#   1. model/params/CORNER.txt: the block runs of bench model_params at this corner (`make
#      model_params`, signoff/model_params.toml: T-F/F with ideal tails at five codes, the
#      EX-OR driving it, the front end from the data pin), committed with the fingerprint of
#      what made them; a file whose fingerprint is not that of the project's files now
#      (netlists, block-run scripts, pattern, corners: params_sources) stops the bench. Its
#      values are printed.
#   2. benches/calbench/cal_tb.sv with +only_cal +cid: one calibration from reset (rtl/cal.sv
#      driving the model), then PRBS7 at the code reached and 31 identical digits.
# Prints, besides the parameters,
#   cal_err_lsb = N      |final code - code whose model frequency lies nearest 4.8995 GHz|
#   cal_time_us = T      from the rising edge of enable to done
#   cid_drift_ui = D     |clock phase at the end of the 31 digits - its locked phase|
#   templock_margin_mhz is the stretch row's figure, printed at tt alone (the row's corner).
# Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_NETLIST set: the
# sign-off's tff and xor must be the build/pex netlists that the parameters were made from). A missing or stale
# parameter file, a compile error, a crash, a time-out, no done or no lock exits non-zero.
#   3. at tt only, the temperature stretch: with the code that this calibration reached at
#      27 C, at each of 0, 5, ... 85 C the model with that temperature's block-run parameters
#      (model/params/temp/tt_T.txt, `make model_params_temp`, fingerprints checked): its
#      PRBS7 lock edges in detuning from its own f_fr there (model_range: edge_search from
#      +-40 MHz towards +-400 MHz, 7 steps, 2.8 MHz; the detune bench's window), the half-range,
#      and the free-running offset f_fr(T) - 4899.5 MHz;
#   templock_margin_mhz = M the least over the temperatures of (half-range - |offset|)
#      (Tanlock specification, Definitions: stretch, temperature); a line a temperature; and,
#      for the record, templock_edge_margin_mhz, the least distance of the fixed bit rate's
#      detuning (4899.5 MHz - f_fr) from the nearer lock edge, which counts the centre shift.

proc fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_NETLIST} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set (run it from signoff)" }
}
set work $env(SIGNOFF_DIR)
file mkdir $work
set srcs [list [file join $root benches calbench cal_tb.sv] \
              [file join $root model tanlock_model.sv] [file join $root rtl cal.sv]]
foreach f [concat $srcs [list [file join $root benches model_params params.tcl]]] {
    if {![file readable $f]} { fail "missing $f" }
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
source [file join $root benches model_params params.tcl]

# 1. parameters
set params [file join $root model params $env(SIGNOFF_CORNER).txt]
if {[catch {read_params $params} par]} { fail $par }
if {[catch {params_fingerprint $root} fp]} { fail $fp }
if {[dict get $par fingerprint] ne $fp} {
    fail "$params was made from other sources (fingerprint [dict get $par fingerprint], now $fp): run make model_params"
}
# the sign-off's tff and xor must be the netlists that the parameters were made from
# (build/pex, in the fingerprint): each .subckt's lines, comments left out, compared in
# lower case
proc cell_lines {path cell} {
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    set in 0; set body {}
    foreach l [split $t \n] {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1 }
        if {!$in || [regexp {^\s*(\*|$)} $l]} continue
        # the sign-off writes its netlist in lower case, spaces single, and names the .ends
        if {[regexp -nocase {^\.ends} $l]} { lappend body .ends; return $body }
        lappend body [string tolower [regsub -all {\s+} [string trim $l] " "]]
    }
    fail "$path holds no whole .subckt $cell"
}
foreach c {tff xor} {
    if {[cell_lines $env(SIGNOFF_NETLIST) $c] ne [cell_lines [file join $root build pex $c.spice] $c]} {
        fail "the sign-off's $c netlist is not build/pex/$c.spice, which the parameters were made from"
    }
}
dict for {c f} [dict get $par fr] { puts "fr_code${c}_mhz = $f" }
foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} { puts "$k = [dict get $par $k]" }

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

# 3. the temperature stretch (tt only)
if {$env(SIGNOFF_CORNER) eq "tt"} {
    source [file join $root benches model_params modelrun.tcl]
    if {![regexp -line {^RESULT code (\d+) best (\d+) } $text -> code27]} { fail "cal.log: no final code" }
    set worst ""
    foreach temp {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85} {
        set tf [file join $root model params temp tt_$temp.txt]
        if {[catch {read_params $tf} tp]} { fail $tp }
        if {[dict get $tp fingerprint] ne $fp} {
            fail "$tf was made from other sources (fingerprint [dict get $tp fingerprint], now $fp): run make model_params_temp"
        }
        set frt [fr_interp [dict get $tp fr] $code27]
        if {[catch {model_range $root $tf $tp $code27 5e-9 45e-9 [file join $work temp] 7} r]} {
            fail "temperature $temp C: $r"
        }
        set m [expr {[dict get $r halfrange] - abs($frt - 4899.5)}]
        # for the record: the fixed bit rate's detuning from f_fr against the nearer edge
        set d [expr {4899.5 - $frt}]
        set me [expr {min([dict get $r hi] - $d, $d - [dict get $r lo])}]
        puts [format "templock %2d C: code %d f_fr %.1f MHz (offset %+.1f), edges %+.1f / %+.1f MHz, half-range %.1f, centre %+.1f, margin %.1f MHz (to the nearer edge %.1f)" \
                  $temp $code27 $frt [expr {$frt - 4899.5}] [dict get $r lo] [dict get $r hi] \
                  [dict get $r halfrange] [dict get $r centre] $m $me]
        if {$worst eq "" || $m < $worst} { set worst $m }
        if {![info exists worste] || $me < $worste} { set worste $me }
    }
    puts [format "templock_margin_mhz = %.1f" $worst]
    puts [format "templock_edge_margin_mhz = %.1f" $worste]
}
