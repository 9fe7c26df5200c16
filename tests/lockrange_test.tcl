#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
# Usage: tclsh tests/lockrange_test.tcl [WORKDIR]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests lockrange]}]]
file delete -force $work
file mkdir $work
cd $root
source [file join $root benches model_params params.tcl]
source [file join $root benches lockrange.tcl]

set npass 0
set nfail 0
proc check {name ok detail} {
    global npass nfail
    if {$ok} { incr npass; puts "pass: $name ($detail)" } else { incr nfail; puts "FAIL: $name ($detail)" }
}
proc fails {script} { expr {[catch {uplevel 1 $script}]} }
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# ---- bisection ------------------------------------------------------------------------------
# Synthetic lock: locked for lo <= d <= hi; counts its calls.
set calls 0
proc band {lo hi d} {
    incr ::calls
    return [expr {$d >= $lo && $d <= $hi}]
}
set res [expr {360.0 / 128}]
foreach {name lo hi in out edge} {
    upper_137   -90.0 137.3   40  400 137.3
    lower_m83   -83.6 150.0  -40 -400 -83.6
    upper_350   -90.0 351.0   40  400 351.0
    lower_m41   -41.0 150.0  -40 -400 -41.0
} {
    set calls 0
    lassign [edge_search [list band $lo $hi] $in $out 7] l u
    set inside [expr {$in > 0 ? ($l <= $edge && $u > $edge) : ($l >= $edge && $u < $edge)}]
    check bisect_$name [expr {$inside && abs($u - $l) <= $res + 1e-9 && abs($l - $edge) <= $res
                               && $calls == 9}] \
        "edge $edge: last locked $l, first unlocked $u, $calls runs"
}
# the inner point does not lock: search between 0 and it
set calls 0
lassign [edge_search [list band -10.0 25.0] 40 400 7] l u
check bisect_inner_unlocked [expr {$l <= 25.0 && $u > 25.0 && $u - $l <= 40.0 / 128 + 1e-9 && $calls == 10}] \
    "edge 25: $l .. $u, $calls runs"
lassign [edge_search [list band -17.0 90.0] -40 -400 7] l u
check bisect_inner_unlocked_lower [expr {$l >= -17.0 && $u < -17.0 && $l - $u <= 40.0 / 128 + 1e-9}] \
    "edge -17: $l .. $u"
check bisect_outer_locked [fails {edge_search [list band -500.0 500.0] 40 400 7}] "locked at 400"
check bisect_none_locked [fails {edge_search [list band 10.0 20.0] 40 400 7}] "not locked at 0"
proc garbled {d} { return "maybe" }
check bisect_garbled_pred [fails {bisect garbled 40 400 7}] "predicate answers maybe"
# the plain bisection keeps its ends' order: edges far apart give unequal answers both ways
lassign [bisect [list band -1000.0 200.0] 40 400 7] a1
lassign [bisect [list band -300.0 1000.0] -40 -400 7] a2
check bisect_sign [expr {$a1 > 190 && $a1 <= 200 && $a2 < -290 && $a2 >= -300}] "upper $a1, lower $a2"

# ---- range figures --------------------------------------------------------------------------
set g [range_figures 120.0 -80.0]
check range_known [expr {abs([dict get $g halfrange] - 100.0) < 1e-9 && abs([dict get $g centre] - 20.0) < 1e-9
                          && abs([dict get $g budget] + 20.0) < 1e-9}] $g
set g [range_figures 80.0 -130.0]
check range_negative_centre [expr {abs([dict get $g halfrange] - 105.0) < 1e-9 && abs([dict get $g centre] + 25.0) < 1e-9
                                    && abs([dict get $g budget] + 25.0) < 1e-9}] $g
set g [range_figures 300.0 -260.0]
check range_budget_met [expr {abs([dict get $g budget] - 160.0) < 1e-9}] $g
check range_swapped [fails {range_figures -80.0 120.0}] "edges swapped"

# ---- nearest code ---------------------------------------------------------------------------
lassign [nearest_code [dict create 0 4000.0 64 5280.0 127 6540.0] 4899.5] c e
check nearest_code [expr {$c == 45 && abs($e - 0.5) < 1e-9}] "code $c, $e MHz off"
lassign [nearest_code [dict create 0 4000.0 64 5280.0 127 6540.0] 5899.5] c e
check nearest_code_upper [expr {$c == 95 && abs($e - 0.5) < 1e-6}] "code $c, $e MHz off"

# ---- figures and logs -----------------------------------------------------------------------
set d [parse_figures "note: x\nperiod_err_pct = 0.01234\n  phase_drift_ui = 0.002\n"]
check parse_known [expr {[dict get $d period_err_pct] == 0.01234 && [dict get $d phase_drift_ui] == 0.002}] $d
check parse_nan [fails {parse_figures "fr_idle_mhz = nan\n"}] "nan"
check parse_garbled [fails {parse_figures "fr_idle_mhz = 48x9\n"}] "48x9"
check need_missing [fails {need [dict create a 1] deck {a b}}] "no b"
check log_error [fails {log_check "ngspice\nError: no such model\n"}] "Error line"
check log_timestep [fails {log_check "doAnalyses: TRAN:  Timestep too small\n"}] "timestep"
check log_clean [expr {![fails {log_check "fr_idle_mhz = 4880.1\n"}]}] "clean log"
check verdict_locked [expr {[lock_verdict "period_err_pct = 0.05\nphase_drift_ui = 0.01\n"] == 1}] "0.05 %, 0.01 UI"
check verdict_period [expr {[lock_verdict "period_err_pct = 0.2\nphase_drift_ui = 0.01\n"] == 0}] "0.2 %"
check verdict_drift [expr {[lock_verdict "period_err_pct = 0.05\nphase_drift_ui = 0.06\n"] == 0}] "0.06 UI"
check verdict_edges [expr {[lock_verdict "period_err_pct = 0.1\nphase_drift_ui = 0.049\n"] == 1
                           && [lock_verdict "period_err_pct = 0.01\nphase_drift_ui = 0.05\n"] == 0}] "0.1 % in, 0.05 UI out"
check verdict_missing [fails {lock_verdict "period_err_pct = 0.05\n"}] "no drift"
check verdict_garbled [fails {lock_verdict "period_err_pct = 0.05\nphase_drift_ui = -\n"}] "drift -"

# ---- lock figures through benches/lockfig.tcl -----------------------------------------------
# A clock v(ckp) - v(ckn) with rising crossings every `per` from t0 to 45.2 ns (falling ones
# half-way), +-0.1 V 1 ps either side of each crossing; phase slips by `slip` UI over the run.
proc clock_run {dir ui per slip} {
    file mkdir $dir
    set tdata 5e-9; set tend 45e-9; set t0 13.03e-9; set tstop 45.2e-9
    set n [expr {int(($tstop - $t0) / $per)}]
    set f [open [file join $dir lock_ck.txt] w]
    puts $f [format "%.15e %.6f" 13e-9 -0.1]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$t0 + $k * $per + $slip * $ui * $k / double($n)}]
        set tf [expr {$t + $per / 2}]
        foreach {tt v} [list [expr {$t - 1e-12}] -0.1 [expr {$t + 1e-12}] 0.1 \
                            [expr {$tf - 1e-12}] 0.1 [expr {$tf + 1e-12}] -0.1] {
            puts $f [format "%.15e %.6f" $tt $v]
        }
    }
    puts $f [format "%.15e %.6f" $tstop -0.1]
    close $f
    write [file join $dir lock_par.txt] "0 $ui\n1 $tdata\n2 $tend\n"
}
set ui 1.0e-10
clock_run $work/ck_locked $ui [expr {2 * $ui}] 0.0
set f [lock_figures $root $work/ck_locked]
check lockfig_locked [expr {[dict get $f locked] == 1 && [dict get $f period_err_pct] < 1e-3}] $f
clock_run $work/ck_slow $ui [expr {2 * $ui * 1.005}] 0.0
set f [lock_figures $root $work/ck_slow]
check lockfig_slow [expr {[dict get $f locked] == 0 && abs([dict get $f period_err_pct] - 0.5) < 0.01}] $f
clock_run $work/ck_slip $ui [expr {2 * $ui}] 0.2
set f [lock_figures $root $work/ck_slip]
check lockfig_drift [expr {[dict get $f locked] == 0 && [dict get $f phase_drift_ui] > 0.05}] $f
file mkdir $work/ck_missing
write $work/ck_missing/lock_par.txt "0 $ui\n1 5e-9\n2 45e-9\n"
check lockfig_missing [fails {lock_figures $root $work/ck_missing}] "no lock_ck.txt"
clock_run $work/ck_garbled $ui [expr {2 * $ui}] 0.0
set fh [open $work/ck_garbled/lock_ck.txt a]; puts $fh "4.53e-08 oops"; close $fh
check lockfig_garbled [fails {lock_figures $root $work/ck_garbled}] "garbled line"

# ---- the bench with a stand-in ngspice ------------------------------------------------------
# A shell script named ngspice first on PATH: it exits 1, prints garbage, or prints nothing.
proc bench_with {name script} {
    global work root
    set bin [file join $work bin_$name]
    file mkdir $bin
    write [file join $bin ngspice] "#!/bin/sh\n$script\n"
    file attributes [file join $bin ngspice] -permissions 0755
    write [file join $work header.spice] "* header\n"
    write [file join $work tff.spice] ".subckt tff VCC VSS\n.ends tff\n"
    set envs "PATH=$bin:$::env(PATH) SIGNOFF_DIR=$work/run_$name SIGNOFF_HEADER=$work/header.spice"
    append envs " SIGNOFF_NETLIST=$work/tff.spice SIGNOFF_CORNER=tt"
    set rc [catch {exec env {*}$envs tclsh benches/lockrange.tcl 2>@1} out]
    return [list $rc $out]
}
lassign [bench_with exit1 "exit 1"] rc out
check bench_ngspice_fails [expr {$rc != 0 && [string match *failed* $out]}] [lindex [split $out \n] end-1]
lassign [bench_with garbage "echo 'fr_code0_mhz = 3x7'"] rc out
check bench_garbled_output [expr {$rc != 0 && [string match {*not a number*} $out]}] [lindex [split $out \n] end-1]
lassign [bench_with silent "true"] rc out
check bench_missing_output [expr {$rc != 0 && [string match {*no value for*} $out]}] [lindex [split $out \n] end-1]
lassign [bench_with errline "echo 'Error: unknown subckt'"] rc out
check bench_error_line [expr {$rc != 0 && [string match {*Error*} $out]}] [lindex [split $out \n] end-1]
set envs "SIGNOFF_DIR=$work/run_nonl SIGNOFF_HEADER=$work/header.spice SIGNOFF_CORNER=tt"
set rc [catch {exec env -u SIGNOFF_NETLIST {*}$envs tclsh benches/lockrange.tcl 2>@1} out]
check bench_no_netlist [expr {$rc != 0 && [string match {*SIGNOFF_NETLIST not set*} $out]}] [lindex [split $out \n] 0]
set rc [catch {exec env {*}$envs SIGNOFF_NETLIST=$work/none.spice tclsh benches/lockrange.tcl 2>@1} out]
check bench_netlist_missing [expr {$rc != 0 && [string match {*missing*none.spice*} $out]}] [lindex [split $out \n] 0]

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
