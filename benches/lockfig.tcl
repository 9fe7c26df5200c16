#!/usr/bin/env tclsh

proc fail {msg} { puts stderr "lockfig: $msg"; exit 1 }

# Usage: tclsh benches/lockfig.tcl [RUN_FOLDER]   (default: $SIGNOFF_DIR)
set dir [expr {$argc > 0 ? [lindex $argv 0] : ([info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "")}]
if {$dir eq ""} { fail "no run folder (argument or SIGNOFF_DIR)" }

proc numbers {path ncol} {
    if {![file readable $path]} { fail "missing $path" }
    set f [open $path r]
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != $ncol} { close $f; fail "$path line $n: $ncol columns wanted: $line" }
        foreach c $cols { if {![string is double -strict $c]} { close $f; fail "$path line $n: not a number: $c" } }
        lappend rows $cols
    }
    close $f
    return $rows
}

# lock_par.txt, lines "index value": [ui, t_data, t_end]; a bench writes it only when its trim
# search kept its mismatch sample (R7). lock_ck.txt, lines "time value": vd = v(ckp) - v(ckn).
set par [numbers [file join $dir lock_par.txt] 2]
if {[llength $par] != 3} { fail "lock_par.txt: 3 values wanted (ui, t_data, t_end)" }
lassign [lmap r $par {lindex $r 1}] ui tdata tend
if {!($ui > 0)} { fail "ui not positive" }
set rows [numbers [file join $dir lock_ck.txt] 2]

# Clock crossings: zero crossings of vd, linear interpolation between time points.
set rise {}
set fall {}
set tp ""; set vp ""
foreach r $rows {
    lassign $r t v
    if {$tp ne ""} {
        if {$vp < 0 && $v >= 0} { lappend rise [expr {$tp - $vp*($t - $tp)/($v - $vp)}] }
        if {$vp > 0 && $v <= 0} { lappend fall [expr {$tp - $vp*($t - $tp)/($v - $vp)}] }
    }
    set tp $t; set vp $v
}
if {$tp < $tend} { fail "the run ends at $tp s, before the window's end $tend s" }

# The window: the last 128 cycles that end at or before t_end (129 rising crossings).
set before {}
foreach t $rise { if {$t <= $tend} { lappend before $t } }
if {[llength $before] < 129} { fail "[llength $before] rising crossings before t_end, 129 wanted" }
set w [lrange $before end-128 end]
set t0 [lindex $w 0]
set t1 [lindex $w end]

# Period error.
set period [expr {($t1 - $t0)/128.0}]
set perr [expr {abs($period/(2.0*$ui) - 1.0)*100.0}]

# Clock phase of each cycle's rising crossing, unwrapped against the window's first one.
set ph {}
set p0 ""
foreach t [lrange $w 0 127] {
    set x [expr {fmod(($t - $tdata)/$ui, 2.0)}]
    if {$x < 0} { set x [expr {$x + 2.0}] }
    if {$p0 eq ""} { set p0 $x }
    while {$x - $p0 > 1.0} { set x [expr {$x - 2.0}] }
    while {$p0 - $x > 1.0} { set x [expr {$x + 2.0}] }
    lappend ph $x
}
proc mean {l} { expr {[tcl::mathop::+ {*}$l]/double([llength $l])} }
set drift [expr {abs([mean [lrange $ph 64 127]] - [mean [lrange $ph 0 63]])}]
# the mean clock phase over the window, in UI modulo 2 UI
set mphase [mean $ph]

# Clock amplitude: each cycle's highest sample less its lowest, between its rising crossings;
# the mean over the window's 128 cycles, in mV differential.
set swings {}
set hi ""; set lo ""; set k 0
foreach r $rows {
    lassign $r t v
    if {$t < $t0} continue
    while {$k < 128 && $t > [lindex $w [expr {$k + 1}]]} {
        if {$hi eq ""} { fail "cycle $k of the window holds no sample" }
        lappend swings [expr {$hi - $lo}]
        set hi ""; set lo ""; incr k
    }
    if {$k >= 128} break
    if {$hi eq "" || $v > $hi} { set hi $v }
    if {$lo eq "" || $v < $lo} { set lo $v }
}
if {[llength $swings] != 128} { fail "[llength $swings] cycles with an amplitude, 128 wanted" }
set swing [expr {[tcl::mathop::+ {*}$swings] / 128.0 * 1e3}]

# Data-dependent jitter: every rising and falling crossing in the window against a grid
# of exactly one UI, fitted in offset only (least squares: the mean deviation).
set all $w
foreach t $fall { if {$t >= $t0 && $t <= $t1} { lappend all $t } }
# deviations modulo 1 UI, unwrapped about their circular mean
set sx 0.0; set sy 0.0
set pi [expr {acos(-1)}]
foreach t $all {
    set x [expr {($t - $tdata)/$ui}]
    set sx [expr {$sx + cos(2*$pi*$x)}]
    set sy [expr {$sy + sin(2*$pi*$x)}]
}
set c [expr {atan2($sy, $sx)/(2*$pi)}]
set dev {}
foreach t $all {
    set x [expr {($t - $tdata)/$ui - $c}]
    set x [expr {$x - round($x)}]
    lappend dev $x
}
set m [mean $dev]
set ss 0.0
foreach x $dev { set ss [expr {$ss + ($x - $m)**2}] }
set ddj [expr {sqrt($ss/[llength $dev])*$ui*1e12}]
# Duty error: half of (mean rising deviation - mean falling deviation), over each cycle's
# rising crossing (the first 128 of the 129 at the head of dev) and its falling one.
# Positive: the rising crossings sit late on the grid and the falling ones early.
set nr [llength $w]
set duty [expr {([mean [lrange $dev 0 $nr-2]] - [mean [lrange $dev $nr end]])/2.0*$ui*1e12}]

# power.txt (bench power only): the total power, averaged over the window (trapezoids).
if {[file exists [file join $dir power.txt]]} {
    set prow [numbers [file join $dir power.txt] 2]
    set e 0.0; set tp ""
    foreach r $prow {
        lassign $r t p
        if {$tp ne "" && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]; set b [expr {min($t, $t1)}]
            # linear interpolation of p at a and b within the segment
            set pa [expr {$pp + ($p - $pp)*($a - $tp)/($t - $tp)}]
            set pb [expr {$pp + ($p - $pp)*($b - $tp)/($t - $tp)}]
            set e [expr {$e + 0.5*($pa + $pb)*($b - $a)}]
        }
        set tp $t; set pp $p
    }
    set pmw [expr {$e/($t1 - $t0)*1e3}]
}
# lock_div.txt (bench lock only): v(ckdiv) - VDDD/2; the divided clock's mean frequency from
# its first to its last rising threshold crossing in the window. With fewer than two crossings
# no figure is printed, so its row fails for want of one.
if {[file exists [file join $dir lock_div.txt]]} {
    set drise {}
    set tp ""; set vp ""
    foreach r [numbers [file join $dir lock_div.txt] 2] {
        lassign $r t v
        if {$tp ne "" && $vp < 0 && $v >= 0} {
            set tc [expr {$tp - $vp*($t - $tp)/($v - $vp)}]
            if {$tc >= $t0 && $tc <= $t1} { lappend drise $tc }
        }
        set tp $t; set vp $v
    }
    if {[llength $drise] >= 2} {
        set fdiv [expr {([llength $drise] - 1)/([lindex $drise end] - [lindex $drise 0])/1e6}]
    } else {
        puts stderr "lockfig: CKDIV crosses its threshold rising [llength $drise] times in the window: no ckdiv_mhz"
    }
}
# lock_inj.txt (bench injstep only): the INJEN edge's time. The lock time is from that edge to
# the first rising crossing from which every rising crossing up to the window's end lies within
# 0.1 UI of the window's mean phase (modulo 2 UI): the locked state, with room for the DDJ;
# 0 when the free-running clock already lies in that band at the edge and stays there.
if {[file exists [file join $dir lock_inj.txt]]} {
    set irow [numbers [file join $dir lock_inj.txt] 2]
    if {[llength $irow] != 1} { fail "lock_inj.txt: 1 value wanted (the INJEN edge)" }
    set tinj [lindex $irow 0 1]
    set tsettle ""
    foreach t $before {
        set x [expr {fmod(($t - $tdata)/$ui - $mphase, 2.0)}]
        if {$x < -1.0} { set x [expr {$x + 2.0}] }
        if {$x >= 1.0} { set x [expr {$x - 2.0}] }
        if {abs($x) > 0.1} {
            set tsettle ""
        } elseif {$tsettle eq ""} {
            set tsettle $t
        }
    }
    # the window's mean lies within 0.1 UI of its own crossings when locked; otherwise the
    # last crossing may be out of the band and no lock time is printed
    if {$tsettle eq ""} {
        puts stderr "lockfig: the last rising crossing lies more than 0.1 UI off the window's mean phase: no lock_after_inj_ns"
    } else {
        set tlock [expr {max(0.0, ($tsettle - $tinj)*1e9)}]
    }
}
puts [format "period_err_pct = %.5f" $perr]
puts [format "phase_drift_ui = %.5f" $drift]
puts [format "ddj_rms_ps = %.4f" $ddj]
puts [format "duty_err_ps = %.4f" $duty]
puts [format "mean_phase_ui = %.4f" $mphase]
puts [format "window_start_ns = %.4f" [expr {($t0 - $tdata)*1e9}]]
puts [format "clock_swing_mv = %.1f" $swing]
if {[info exists pmw]} { puts [format "total_mw = %.3f" $pmw] }
if {[info exists fdiv]} { puts [format "ckdiv_mhz = %.4f" $fdiv] }
if {[info exists tlock]} { puts [format "lock_after_inj_ns = %.3f" $tlock] }
