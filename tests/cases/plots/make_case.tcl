#!/usr/bin/env tclsh
# Writes the tiny synthetic sign-off run folder that tests/plots_test.tcl plots end to end
# (tests/cases/plots/run/), its phase model parameter files (tests/cases/plots/params/, as
# model/params/) and a model curve file (tests/cases/plots/model_phase.txt).
# Committed output; rerun only to change the case: tclsh tests/cases/plots/make_case.tcl
# The two tt lock runs' post.log come from benches/lockfig.tcl itself, so that the plot
# script's check against post.log compares two independent codes.
#
# Clocks: v(ckp) - v(ckn) as a triangle wave with one point midway between successive
# crossings, valued +-half the distance between them (in ps): linear interpolation then puts
# every crossing exactly where it was placed; about 2 points a cycle keeps the file small.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set run [file join $here run]
file delete -force $run
set pdir [file join $here params]
file delete -force $pdir

set ui 102.0512e-12
set tdata 1e-9
set tend 32e-9
set corners {tt ss_cold ss_hot ff_cold ff_hot}
# code reached and f_fr at it, a corner
set trim {tt {50 4893.11} ss_cold {85 4890.14} ss_hot {97 4896.35} ff_cold {14 4903.01} ff_hot {10 4897.90}}
# locked mean phase (UI, modulo 2) at -40 MHz, at the lock run's detuning, at +40 MHz
set mph {tt {0.10 1.14 1.17} ss_cold {0.19 0.24 1.26} ss_hot {0.23 0.28 1.32} ff_cold {1.96 1.99 1.02} ff_hot {1.01 1.05 1.09}}

proc wfile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}
proc parfile {dir ui tdata tend} {
    wfile [file join $dir lock_par.txt] [format " 0 %.10e\n 1 %.10e\n 2 %.10e\n" $ui $tdata $tend]
}
proc trimlog {dir code ffr} {
    set s "synthetic run.log (tests/cases/plots/make_case.tcl)\n"
    append s "trim: pass 1 code 64 f_mhz 0 vbn_v 0.3\n"
    append s "trim: pass 2 code $code f_mhz $ffr vbn_v 0.3\n"
    append s "trim: pass 3 code $code f_mhz $ffr (reading of an earlier pass)\n"
    append s "trim: final code $code f_mhz $ffr step_mhz 24.0 ok 1\n"
    wfile [file join $dir run.log] $s
}

# the 40 mVpp lock runs' trim searches and the model: a line of 24 MHz a code through (code,
# f_fr), read at a few codes after one coarse reading (which the plot leaves out)
set flog [dict create]
foreach c $corners {
    lassign [dict get $trim $c] code ffr
    set s "synthetic run.log (tests/cases/plots/make_case.tcl)\n"
    append s "trim: pass 1 code 32 f_mhz 4400.00 vbn_v 0.3 coarse\n"
    set k 2
    foreach dc {14 -16 -8 -4 -2 -1 0} {
        set cc [expr {$code + $dc}]
        if {$cc < 0 || $cc > 127} continue
        if {$dc == 14 && $c in {ss_cold ss_hot}} { append s "trim: pass $k code 64 f_mhz 0 vbn_v 0.3\n"; incr k; continue }
        append s "trim: pass $k code $cc f_mhz [format %.2f [expr {$ffr + 24.0*$dc}]] vbn_v 0.3\n"
        incr k
    }
    append s "trim: final code $code f_mhz $ffr step_mhz 24.0 ok 1\n"
    dict set flog $c $s
    set p "# synthetic phase model parameters, corner $c\n"
    foreach cc {0 32 64 96 127} { append p "fr $cc [format %.2f [expr {$ffr + 23.0*($cc - $code)}]]\n" }
    append p "omega_l 9.0\npsi_rad -3.0\nlatency_ps 9.5\npulse_ps 48.0\nshift_mhz -0.26\n"
    wfile [file join $pdir $c.txt] $p
}

# lock and detune runs without a clock (only the phase against detuning reads them)
foreach c $corners {
    lassign [dict get $trim $c] code ffr
    lassign [dict get $mph $c] pm pl pp
    foreach d {-40 40} ph [list $pm $pp] {
        set dir [file join $run detune ${c}_detune_mhz_$d]
        parfile $dir [expr {1.0/(2.0*($ffr + $d)*1e6)}] 5e-9 45e-9
        trimlog $dir $code $ffr
        wfile [file join $dir post.log] [format "period_err_pct = 0.01\nphase_drift_ui = 0.001\nddj_rms_ps = 1.3\nmean_phase_ui = %.4f\nwindow_start_ns = 13.7\n" $ph]
    }
    if {$c eq "tt"} continue
    set dir [file join $run lock ${c}_vin_pp_0.04]
    parfile $dir $ui 5e-9 45e-9
    wfile [file join $dir run.log] [dict get $flog $c]
    wfile [file join $dir post.log] [format "period_err_pct = 0.01\nphase_drift_ui = 0.001\nddj_rms_ps = 1.3\nmean_phase_ui = %.4f\nwindow_start_ns = 13.7\n" $pl]
}

# tt lock runs with a clock: phase 0.5 UI free-running, pulled to 1.14 (40 mVpp) or 1.09
# (1 Vpp) after data start with a time constant of 1.5 / 0.8 ns; every third rising crossing
# 0.8 ps late, falling crossings 1 ps late (duty).
foreach v {0.04 1.0} pf {1.14 1.09} tau {1.5e-9 0.8e-9} {
    set dir [file join $run lock tt_vin_pp_$v]
    parfile $dir $ui $tdata $tend
    if {$v == 0.04} { wfile [file join $dir run.log] [dict get $flog tt] } else { trimlog $dir 50 4893.11 }
    set cr {}
    set k 0
    for {set tk [expr {$tdata + 0.5*$ui - 4*2*$ui}]} {$tk < $tend + 3*$ui} {set tk [expr {$tk + 2*$ui}]} {
        set ph [expr {$tk < $tdata ? 0.5 : 0.5 + ($pf - 0.5)*(1.0 - exp(-($tk - $tdata)/$tau))}]
        set tr [expr {$tk + ($ph - 0.5)*$ui + (($k % 3) == 0 ? 0.8e-12 : 0.0)}]
        lappend cr $tr [expr {$tr + $ui + 1e-12}]
        incr k
    }
    set s ""
    set first [expr {([lindex $cr 0] + [lindex $cr 1])/2.0}]
    append s [format "%.7e %.3f\n" 0.0 [expr {-1.0}]]
    for {set i 0} {$i < [llength $cr] - 1} {incr i} {
        set a [lindex $cr $i]; set b [lindex $cr [expr {$i + 1}]]
        set m [expr {($a + $b)/2.0}]
        set val [expr {($b - $a)/2.0*1e12}]
        # after a rising crossing (even i) the wave is high
        if {$i % 2} { set val [expr {-$val}] }
        append s [format "%.7e %.3f\n" $m $val]
    }
    wfile [file join $dir lock_ck.txt] $s
    set post [exec tclsh [file join $root benches lockfig.tcl] $dir]
    wfile [file join $dir post.log] "$post\n"
}

# model curves: phase = mean phase at 0 + 0.0025 UI/MHz, -60..60 MHz (ff_cold crosses the
# wrap: its line must break there)
set s "# synthetic model curves: corner detune_mhz phase_ui\n"
foreach c $corners {
    set p0 [lindex [dict get $mph $c] 1]
    for {set d -60} {$d <= 60} {incr d 10} { append s [format "%s %d %.4f\n" $c $d [expr {$p0 + 0.0025*$d}]] }
}
wfile [file join $here model_phase.txt] $s
puts "make_case: wrote $run and model_phase.txt"
