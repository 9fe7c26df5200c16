#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests model_params]}]]
file delete -force $work
file mkdir $work
cd $root
source [file join $root benches model_params params.tcl]
set failed 0
proc check {name ok detail} {
    global failed
    if {$ok} { puts "PASS $name ($detail)" } else { puts "FAIL $name ($detail)"; incr failed }
}
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc fails {script} { expr {[catch {uplevel 1 $script}]} }

# ---- fr_interp ------------------------------------------------------------------------------
set fr [dict create 0 4000.0 64 5000.0 127 6260.0]
check fr_interp_mid [expr {abs([fr_interp $fr 32] - 4500.0) < 1e-9}] "code 32: [fr_interp $fr 32]"
check fr_interp_upper [expr {abs([fr_interp $fr 127] - 6260.0) < 1e-9 && abs([fr_interp $fr 100] - 5720.0) < 1e-9}] \
    "code 100: [fr_interp $fr 100]"
check fr_interp_no_127 [fails {fr_interp [dict create 0 4000.0 64 5000.0] 10}] "table without code 127"
check fr_interp_range [fails {fr_interp $fr 128}] "code 128"

# ---- prbs_edges -----------------------------------------------------------------------------
set ks [prbs_edges [file join $root tests cases prbs7.spice]]
check prbs_edges_first [expr {[lrange $ks 0 5] eq {6 7 12 14 18 19}}] "first six [lrange $ks 0 5]"
check prbs_edges_count [expr {[llength $ks] > 150 && [lindex $ks end] == 428}] "[llength $ks] transitions, last [lindex $ks end]"
write $work/prbs_bad.spice "+ {tdata+6*ui-25p} -1 {tdata+7*ui+25p} 1\n"
check prbs_edges_garbled [fails {prbs_edges $work/prbs_bad.spice}] "mismatched indices"
check prbs_edges_missing [fails {prbs_edges $work/none.spice}] "missing file"

# ---- front_pulses ---------------------------------------------------------------------------
# E at -0.2 V at rest, +0.2 V in a pulse, 4 ps ramps centred on the given times; transitions at
# tdata + K ui, pulse k from lat_k after its transition for pw_k.
proc e_wave {tdata ui ks lats pws tend} {
    set rows [list [list 0.0 -0.2]]
    foreach k $ks lat $lats pw $pws {
        set r [expr {$tdata + $k * $ui + $lat}]; set f [expr {$r + $pw}]
        lappend rows [list [expr {$r - 2e-12}] -0.2] [list [expr {$r + 2e-12}] 0.2] \
            [list [expr {$f - 2e-12}] 0.2] [list [expr {$f + 2e-12}] -0.2]
    }
    lappend rows [list $tend -0.2]
    return $rows
}
set ui 100e-12; set td 1e-9
set kk {0 1 3 6 7 8 10 13 14 17}
set lats {}; set pws {}
foreach k $kk { lappend lats 30e-12; lappend pws 50e-12 }
set p [front_pulses [e_wave $td $ui $kk $lats $pws 4e-9] $td $ui $kk 0.9e-9 3e-9]
check front_known [expr {[dict get $p n] == 10 && abs([dict get $p lat] - 30e-12) < 1e-15
                         && abs([dict get $p pw] - 50e-12) < 1e-15}] \
    "n [dict get $p n], latency [dict get $p lat], pulse [dict get $p pw] (30 ps, 50 ps)"
# unequal pulses, the long one first and then last: mean, min and max
foreach {name l2} {long_first {45e-12 15e-12} long_last {15e-12 45e-12}} {
    set la [concat $l2 [lrepeat 8 30e-12]]
    if {$name eq "long_last"} { set la [concat [lrepeat 8 30e-12] $l2] }
    set p [front_pulses [e_wave $td $ui $kk $la $pws 4e-9] $td $ui $kk 0.9e-9 3e-9]
    check front_$name [expr {abs([dict get $p lat] - 30e-12) < 1e-15 && abs([dict get $p lat_max] - 45e-12) < 1e-15
                             && abs([dict get $p lat_min] - 15e-12) < 1e-15}] \
        "mean [dict get $p lat], min [dict get $p lat_min], max [dict get $p lat_max]"
}
set stray [e_wave $td $ui {0 1 2 3 6 7 8 10 13 14 17} [lrepeat 11 30e-12] [lrepeat 11 50e-12] 4e-9]
check front_stray [fails {front_pulses $stray $td $ui $kk 0.9e-9 3e-9}] "a pulse after no listed transition"
set miss [e_wave $td $ui {0 1 3 6 8 10 13 14 17} [lrepeat 9 30e-12] [lrepeat 9 50e-12] 4e-9]
check front_missing [fails {front_pulses $miss $td $ui $kk 0.9e-9 3e-9}] "a transition without its pulse"
check front_garbled [fails {front_pulses [list {0 -0.2} {1e-12 x}] $td $ui $kk 0 1}] "a row that is not a number"

# ---- spread_mod1 (benches/model_params/modelrun.tcl) ------------------------------------------
source [file join $root benches model_params modelrun.tcl]
foreach {name phs want} {
    plain      {0.10 0.12 0.14}       0.02
    over_wrap  {0.98 0.02 0.00}       0.02
    two_states {0.30 1.30 0.32 1.32}  0.01
    far_last   {0.25 0.35 0.30 0.45 0.15}  0.15
    far_first  {0.15 0.45 0.30 0.35 0.25}  0.15
} {
    set w [spread_mod1 $phs]
    check spread_$name [expr {abs($w - $want) < 1e-6}] "spread $w against $want"
}
check spread_empty [fails {spread_mod1 {}}] "no phases"

# ---- the DAC's sweep and the table by current -------------------------------------------------
proc sweep_rows {rows} { join [lmap r $rows {join $r "  "}] \n }
set rows {}
for {set c 0} {$c < 4} {incr c} { lappend rows [list $c [expr {5e-4 + $c * 1e-5}] 5e-4 5e-4 5e-4 1e-4] }
write $work/sw_good.txt [sweep_rows $rows]
set d [read_dac_sweep $work/sw_good.txt]
check dac_sweep_read [expr {[dict size $d] == 4 && abs([dict get $d 3 tm] - 5.3e-4) < 1e-15 && [dict get $d 2 ti] == 1e-4}] \
    "[dict size $d] codes, code 3 read [dict get $d 3 tm] A"
foreach {name text} [list five_cols "0 5e-4 5e-4 5e-4 5e-4" word "0 5e-4 x 5e-4 5e-4 1e-4" \
                         half_code "0.5 5e-4 5e-4 5e-4 5e-4 1e-4" code_128 "128 5e-4 5e-4 5e-4 5e-4 1e-4" \
                         twice "1 5e-4 5e-4 5e-4 5e-4 1e-4\n1 5e-4 5e-4 5e-4 5e-4 1e-4" \
                         dead_tail "0 5e-4 5e-4 5e-4 5e-4 1e-7" huge_tail "0 5e-3 5e-4 5e-4 5e-4 1e-4" empty ""] {
    write $work/sw_$name.txt $text
    check dac_sweep_$name [fails {read_dac_sweep $work/sw_$name.txt}] "must fail"
}
check dac_sweep_missing [fails {read_dac_sweep $work/none.txt}] "missing file"
# f = 4000 + 2e6 x (I - 5e-4) MHz through three points, given in both orders; a code at 5.15e-4 A
# lies on the first segment (4030), one at 5.5e-4 A beyond the last point (extrapolated, 4100)
set cur [dict create 0 {tm 5.15e-4} 1 {tm 5.5e-4} 2 {tm 5.0e-4}]
foreach {name pts} {rising {{5e-4 4000} {5.2e-4 4040} {5.4e-4 4080}} falling {{5.4e-4 4080} {5.2e-4 4040} {5e-4 4000}}} {
    set t [fr_by_current $pts $cur]
    check fr_by_current_$name [expr {abs([dict get $t 0] - 4030) < 1e-6 && abs([dict get $t 1] - 4100) < 1e-6
                                    && abs([dict get $t 2] - 4000) < 1e-6}] "[dict get $t 0], [dict get $t 1], [dict get $t 2]"
}
# a table whose codes' currents are out of order (two bits exchanged) stays out of order in code
set t [fr_by_current {{5e-4 4000} {6e-4 4200}} [dict create 0 {tm 5e-4} 1 {tm 5.8e-4} 2 {tm 5.4e-4}]]
check fr_by_current_not_monotonic [expr {[dict get $t 1] > [dict get $t 2] && abs([dict get $t 1] - 4160) < 1e-6}] \
    "code 1 [dict get $t 1], code 2 [dict get $t 2]"
check fr_by_current_one_point [fails {fr_by_current {{5e-4 4000}} $cur}] "one point"
check fr_by_current_same_current [fails {fr_by_current {{5e-4 4000} {5e-4 4100}} $cur}] "two points at one current"

# ---- read_params ----------------------------------------------------------------------------
set good "# fingerprint: 0123456789abcdef0123456789abcdef\nfr 0 4000\nfr 127 6000\nomega_l 9\npsi_rad -3\nlatency_ps 37\npulse_ps 47\nshift_mhz -0.2\n"
write $work/p_good.txt $good
set d [read_params $work/p_good.txt]
check read_params_good [expr {[dict get $d fingerprint] eq "0123456789abcdef0123456789abcdef"
                              && [dict get $d latency_ps] == 37 && [dict get $d fr] eq {0 4000 127 6000}}] \
    "fingerprint, latency [dict get $d latency_ps], fr [dict get $d fr]"
foreach {name text} [list unknown_key [string map {omega_l omega} $good] \
                         no_pulse [string map {"pulse_ps 47\n" ""} $good] \
                         garbled [string map {"-0.2" "x"} $good] no_code_0 [string map {"fr 0 4000\n" ""} $good]] {
    write $work/p_$name.txt $text
    check read_params_$name [fails {read_params $work/p_$name.txt}] "must fail"
}

# ---- fingerprint ----------------------------------------------------------------------------
# a copy of the sources under a scratch root
proc copy_sources {dst} {
    global root
    foreach f [params_sources $root] {
        set rel [string range $f [string length $root]+1 end]
        file mkdir [file dirname [file join $dst $rel]]
        file copy -force $f [file join $dst $rel]
    }
}
set fr1 $work/fproot
copy_sources $fr1
set h0 [params_fingerprint $root]
set h1 [params_fingerprint $fr1]
check fingerprint_copy [expr {$h0 eq $h1}] "a copy gives the same: $h1"
set nl [file join $fr1 build pex tff.spice]
set fh [open $nl]; set t [read $fh]; close $fh
write $nl "** sch_path: /elsewhere/tff.sch\n$t"
check fingerprint_comment [expr {[params_fingerprint $fr1] eq $h0}] "a '**' line leaves it"
set sc [file join $fr1 benches model_params.tcl]
set fh [open $sc]; set st [read $fh]; close $fh
write $sc "# another comment line\n   # and an indented one\n\n$st"
check fingerprint_tcl_comment [expr {[params_fingerprint $fr1] eq $h0}] "Tcl comment and blank lines leave it"
write $sc [string map {"set delta 30.0" "set delta 31.0"} $st]
check fingerprint_tcl_code [expr {[params_fingerprint $fr1] ne $h0}] "a changed setting in the script changes it"
write $sc $st
write $nl [regsub {w=2u} $t {w=2.1u}]
check fingerprint_device [expr {[params_fingerprint $fr1] ne $h0}] "a resistor's width changes it"
file delete $nl
check fingerprint_missing [fails {params_fingerprint $fr1}] "a missing netlist"

# ---- model_params_commit --------------------------------------------------------------------
set cur [string map [list 0123456789abcdef0123456789abcdef $h0] $good]
write $work/run_params.txt $cur
set rc [catch {exec tclsh scripts/model_params_commit.tcl tt $work/run_params.txt $work/commit 2>@1} out]
set ok [expr {!$rc && [file readable $work/commit/tt.txt]}]
if {$ok} {
    set fh [open $work/commit/tt.txt]; set ct [read $fh]; close $fh
    set ok [expr {[string match "# Generated by `make model_params`*" $ct] && [string first $cur $ct] > 0}]
}
check commit_current $ok "exit $rc"
set rc [catch {exec tclsh scripts/model_params_commit.tcl ss_hot $work/p_good.txt $work/commit 2>@1} out]
check commit_stale [expr {$rc && ![file exists $work/commit/ss_hot.txt]}] "made from other sources: exit $rc"

# ---- detunefig ------------------------------------------------------------------------------
# A synthetic detune run at tt: the trim and detune lines, lock_par.txt (ui, t_data = 5 ns,
# t_end = 45 ns), and a clock with rising crossings at t_data + (phase + 2 k) ui and falling
# ones 1 ui later, as -1 / +1 steps with 1 ps ramps.
proc fake_run {dir ui phase {kept 1} {par ""}} {
    file delete -force $dir
    file mkdir $dir
    write $dir/run.log "trim: final code 50 f_mhz 4893.11 step_mhz 24.08 ok 1\ndetune: f_fr 4893.11 MHz, UI 1.0e-10 s, mismatch kept $kept\n"
    if {$par eq ""} { set par [format " 1.0e+00  %.12e\n 2.0e+00  5.0e-09\n 3.0e+00  4.5e-08\n" $ui] }
    write $dir/lock_par.txt $par
    set fh [open $dir/lock_ck.txt w]
    puts $fh "0 -1"
    for {set k 0} {$k < 230} {incr k} {
        set r [expr {5e-9 + ($phase + 2 * $k) * $ui}]
        set f [expr {$r + $ui}]
        puts $fh [format "%.9e -1\n%.9e 1\n%.9e 1\n%.9e -1" [expr {$r - 0.5e-12}] [expr {$r + 0.5e-12}] \
                      [expr {$f - 0.5e-12}] [expr {$f + 0.5e-12}]]
    }
    puts $fh "5.0e-08 -1"
    close $fh
}
proc detune_run {dir {corner tt} {detune 40}} {
    global env root
    set env(SIGNOFF_CORNER) $corner
    if {$detune eq ""} { catch {unset env(SIGNOFF_DETUNE_MHZ)} } else { set env(SIGNOFF_DETUNE_MHZ) $detune }
    set rc [catch {exec tclsh [file join $root benches detunefig.tcl] $dir 2>@1} out]
    set d [dict create rc $rc out $out]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set d $k $v }
    return $d
}
# The transistors' phase as detunefig reads it (lockfig.tcl on the run folder), against the
# model at tt, code 50, +40 MHz, t_data 5 ns, t_end 45 ns (model_against, with the committed
# tt parameters standing in for the block runs that detunefig makes): first the model's own
# phase, then transistor clocks at a known distance from it
proc tr_phase {dir} {
    global root
    if {[catch {exec tclsh [file join $root benches lockfig.tcl] $dir 2>@1} out]} { return "" }
    set d [lockfig_figures $out]
    return [expr {[dict exists $d mean_phase_ui] ? [dict get $d mean_phase_ui] : ""}]
}
set tpf [file join $root model params tt.txt]
set tpar [read_params $tpf]
fake_run $work/dt0 101.0e-12 0.3
set t0 [tr_phase $work/dt0]
check detune_transistors [expr {$t0 ne "" && abs($t0 - 0.3) < 1e-3}] "synthetic clock reads $t0 (0.3)"
if {[catch {model_against $root $tpf $tpar 50 40 5e-9 45e-9 $work/dt0/model 0.3} d0] || [dict get $d0 err] eq ""} {
    check detune_model_runs 0 "no model phase: $d0"
} else {
    set m [dict get $d0 mean_phase_ui]
    set uim [expr {[dict get $d0 ui_ps] * 1e-12}]
    # the clock at the model's phase + delta, on the model's UI: the error is delta mod 1 UI
    foreach {name delta want} {same 0.0 0.0  ahead 0.2 0.2  behind -0.2 0.2  other_state 1.0 0.0
                               near_other 0.7 0.3  far 1.45 0.45} {
        set ph [expr {fmod($m + $delta + 4.0, 2.0)}]
        fake_run $work/dt_$name $uim $ph
        set tp [tr_phase $work/dt_$name]
        set e [expr {$tp eq "" ? "none" : [phase_err_mod1 $m $tp]}]
        check detune_err_$name [expr {$e ne "none" && abs($e - $want) < 2e-3}] "model error $e against $want"
    }
}
foreach {a b want} {0.10 0.35 0.25  0.35 0.10 0.25  0.05 0.95 0.10  0.95 0.05 0.10  1.2 0.1 0.1} {
    check phase_err_mod1_${a}_$b [expr {abs([phase_err_mod1 $a $b] - $want) < 1e-12}] "[phase_err_mod1 $a $b] against $want"
}
# scripts/model_detune.tcl and model_startphase.tcl on the plots' synthetic run folder (code 50
# at tt, t_data 5 ns, t_end 45 ns, as the runs above): the sweep's +40 MHz point is the phase
# that model_against gave; a missing run folder and a zero step fail
set case [file join $root tests cases plots run]
set rc [catch {exec tclsh scripts/model_detune.tcl $case $work/md/curve.txt --corners tt --span 40 --step 40 2>@1} out]
set pts {}
if {!$rc} {
    set fh [open $work/md/curve.txt]
    foreach l [split [read $fh] \n] { if {[regexp {^tt (\S+) (\S+)$} $l -> dd ph]} { dict set pts $dd $ph } }
    close $fh
}
check model_detune_points [expr {!$rc && [dict size $pts] == 3}] "exit $rc, points $pts"
if {[info exists m] && [dict exists $pts 40.0]} {
    check model_detune_same_phase [expr {abs([dict get $pts 40.0] - $m) < 1e-4}] "+40 MHz: [dict get $pts 40.0] against model_against's $m"
} else {
    check model_detune_same_phase 0 "no +40 MHz point or no detunefig phase"
}
check model_detune_no_run [expr {[catch {exec tclsh scripts/model_detune.tcl $work/nosuch $work/md/x.txt 2>@1}]}] "missing run folder"
check model_detune_zero_step [expr {[catch {exec tclsh scripts/model_detune.tcl $case $work/md/x.txt --step 0 2>@1}]}] "step 0"
set rc [catch {exec tclsh scripts/model_lockedges.tcl $case --corners tt 2>@1} out]
check model_lockedges_tt [expr {!$rc && [regexp -line {^tt code 50: edges -197.5 / \+144.1 MHz} $out]}] "exit $rc: $out"
check model_lockedges_no_run [expr {[catch {exec tclsh scripts/model_lockedges.tcl $work/nosuch 2>@1}]}] "missing run folder"
set rc [catch {exec tclsh scripts/model_startphase.tcl $case --corners tt 2>@1} out]
check model_startphase_tt [expr {!$rc && [llength [regexp -all -inline -line {^tt .*: 8 of 8 start phases locked} $out]] == 3}] "exit $rc"

# model_range at tt, code 50 (the committed parameters of the common-centroid drawn core,
# 2026-12-23): its edges, found to 2.8 MHz from inside, read -197.5 / +144.06 MHz
# (scripts/model_lockedges.tcl, the same search); the bounds hold them within one step
if {[catch {model_range $root [file join $root model params tt.txt] [read_params [file join $root model params tt.txt]] \
                50 5e-9 45e-9 $work/mr 7} r]} {
    check model_range_tt 0 $r
} else {
    check model_range_tt [expr {[dict get $r hi] >= 141 && [dict get $r hi] < 147 && [dict get $r lo] > -200.5
                                && [dict get $r lo] <= -194.5 && abs([dict get $r halfrange] - ([dict get $r hi] - [dict get $r lo]) / 2) < 1e-9}] \
        "edges [dict get $r lo] / [dict get $r hi] MHz, half-range [dict get $r halfrange]"
}

# detunefig fails before any block run on a garbled or incomplete run folder
proc with_deck {dir text} { write $dir/run.sp $text; write $dir/cells.spice "* leaves\n" }
set hdr "* run at tt\n.lib /nokit/models.lib mos_tt\n.temp 27\n.param vdd=2.5\n.include cells.spice\n"
fake_run $work/dt_lost 101.0e-12 0.3 0
with_deck $work/dt_lost $hdr
check detune_mismatch_lost [expr {[dict get [detune_run $work/dt_lost] rc] != 0}] "mismatch kept 0"
fake_run $work/dt_nodet 101.0e-12 0.3
with_deck $work/dt_nodet $hdr
check detune_no_detuning [expr {[dict get [detune_run $work/dt_nodet tt ""] rc] != 0}] "SIGNOFF_DETUNE_MHZ unset"
fake_run $work/dt_par 101.0e-12 0.3 1 " 1.0e+00  1.0e-10\n 2.0e+00  abc\n 3.0e+00  4.5e-08\n"
with_deck $work/dt_par $hdr
check detune_garbled_par [expr {[dict get [detune_run $work/dt_par] rc] != 0}] "lock_par.txt garbled"
fake_run $work/dt_nodeck 101.0e-12 0.3
set d [detune_run $work/dt_nodeck]
check detune_no_deck [expr {[dict get $d rc] != 0 && [regexp {missing .*run\.sp} [dict get $d out]]}] "no run.sp"
fake_run $work/dt_nohdr 101.0e-12 0.3
with_deck $work/dt_nohdr "* run at tt\n.include cells.spice\n"
set d [detune_run $work/dt_nohdr]
check detune_no_header [expr {[dict get $d rc] != 0 && [regexp {no corner header} [dict get $d out]]}] "no .lib or .temp before the cells"
fake_run $work/dt_twotemp 101.0e-12 0.3
with_deck $work/dt_twotemp [string map {".temp 27\n" ".temp 27\n.temp 85\n"} $hdr]
set d [detune_run $work/dt_twotemp]
check detune_two_temps [expr {[dict get $d rc] != 0 && [regexp {no corner header} [dict get $d out]]}] "two .temp lines"
# a header whose models do not exist: the block runs fail, and so does detunefig
fake_run $work/dt_nomodels 101.0e-12 0.3
with_deck $work/dt_nomodels $hdr
set d [detune_run $work/dt_nomodels]
check detune_block_runs_fail [expr {[dict get $d rc] != 0 && [regexp {block runs failed} [dict get $d out]]
                                    && ![regexp -line {^model_err_ui} [dict get $d out]]}] "models missing"

# ---- benches/model_params.tcl's options: refused before any simulation ------------------------
proc mp {args} {
    global root work
    set rc [catch {exec tclsh [file join $root benches model_params.tcl] -header $work/p_good.txt \
                       -netlist $work/p_good.txt -out $work/mp -corner tt {*}$args 2>@1} out]
    return [list $rc $out]
}
foreach {name a want} {
    odd        {-code}                     {options come in pairs}
    unknown    {-codes 5}                  {unknown option}
    code_range {-code 128}                 {not a code}
    code_word  {-code x}                   {not a code}
    fr_nocode  {-fr 4900}                  {-fr wants}
    fr_word    {-code 5 -fr abc}           {-fr wants}
    inject_all {-inject 0}                 {-inject 0 wants}
    inject_fr  {-code 5 -fr 4900 -inject 0} {-inject 0 wants}
    check_word {-check 2}                  {not 0 or 1}
    temp_word  {-temp hot}                 {not a number}
    no_leaves  {}                          {holds no tff}
} {
    lassign [mp {*}$a] rc out
    check model_params_opt_$name [expr {$rc && [string match "*$want*" $out]}] "$a: exit $rc"
}
lassign [mp -header $work/none.spice] rc out
check model_params_opt_no_header [expr {$rc && [string match "*missing*" $out]}] "missing header: exit $rc"

# ---- temperature interpolation and flat parameter files ----------------------------------------
proc pset {f om} { dict create fr [dict create 0 $f] omega_l $om psi_rad 3.0 latency_ps 47 pulse_ps 48 shift_mhz -5 }
set tp [dict create 0 [pset 4960 12.0] 27 [pset 4900 11.4] 85 [pset 4770 10.2]]
foreach {t wf wo} {0 4960 12.0  27 4900 11.4  85 4770 10.2  10 4937.777778 11.777778  56 4835 10.8} {
    set p [temp_interp $tp $t]
    check temp_interp_$t [expr {abs([dict get $p fr 0] - $wf) < 1e-5 && abs([dict get $p omega_l] - $wo) < 1e-5}] \
        "fr [dict get $p fr 0] ($wf), omega_l [dict get $p omega_l] ($wo)"
}
# the same points given in the other order
set tq [dict create 85 [pset 4770 10.2] 0 [pset 4960 12.0] 27 [pset 4900 11.4]]
check temp_interp_order [expr {abs([dict get [temp_interp $tq 56] fr 0] - 4835) < 1e-5}] "points in another order"
check temp_interp_below [fails {temp_interp $tp -5}] "below the span"
check temp_interp_above [fails {temp_interp $tp 90}] "above the span"
check temp_interp_one [fails {temp_interp [dict create 27 [pset 4900 11.4]] 27}] "one temperature"
check temp_interp_table [fails {temp_interp [dict create 0 [dict replace [pset 4960 12] fr {0 1 127 2}] 27 [pset 4900 11.4]] 10}] "a table, not one entry"
check temp_interp_missing [fails {temp_interp [dict create 0 [dict remove [pset 4960 12] shift_mhz] 27 [pset 4900 11.4]] 10}] "no shift_mhz"
write_flat_params $work/flat.txt [temp_interp $tp 56] "test"
set fp [read_params $work/flat.txt]
check flat_params [expr {abs([fr_interp [dict get $fp fr] 77] - 4835) < 0.01 && abs([dict get $fp omega_l] - 10.8) < 1e-4}] \
    "fr at code 77 [fr_interp [dict get $fp fr] 77], omega_l [dict get $fp omega_l]"

# ---- scripts/templock_full.tcl refuses a bad code ---------------------------------------------------
foreach a {{} 128 x {5 6}} {
    check templock_full_arg_[join [list {*}$a none] _] [expr {[catch {exec tclsh [file join $root scripts templock_full.tcl] {*}$a 2>@1}]}] "arguments {$a}"
}

# ---- benches/model.tcl refuses to run outside the sign-off ---------------------------------------
foreach v {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_DETUNE_MHZ SIGNOFF_NETLIST SIGNOFF_HEADER} { catch {unset env($v)} }
set rc [catch {exec tclsh [file join $root benches model.tcl] 2>@1} out]
check model_bench_no_env [expr {$rc && [regexp {not set} $out] && ![regexp -line {^cal_err_lsb} $out]}] "exit $rc"

puts "model_params_test: $failed failed"
exit [expr {$failed ? 1 : 0}]
