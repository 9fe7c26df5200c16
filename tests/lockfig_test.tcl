#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set lockfig [expr {[info exists ::env(LOCKFIG)] ? $::env(LOCKFIG) : [file join $here .. benches lockfig.tcl]}]
# Usage: tclsh tests/lockfig_test.tcl [BUILD_DIR]   (default build/tests/lockfig)
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. build tests lockfig]}]
file mkdir $out

set ui 102.0512e-12
set tdata 5e-9
set tend [expr {$tdata + 40e-9}]
set npass 0
set nfail 0

proc check {name ok detail} {
    global npass nfail
    if {$ok} { incr npass; puts "pass: $name" } else { incr nfail; puts "FAIL: $name ($detail)" }
}

# A clock from lists of rising and falling crossing times (s): v(ckp) - v(ckn) sampled 1 ps
# either side of each crossing (+-0.1 V), so linear interpolation puts the crossing exactly
# where it was placed.
proc writeclock {dir rise fall {tlast ""}} {
    set pts {}
    foreach t $rise { lappend pts [list [expr {$t - 1e-12}] -0.1] [list [expr {$t + 1e-12}] 0.1] }
    foreach t $fall { lappend pts [list [expr {$t - 1e-12}] 0.1] [list [expr {$t + 1e-12}] -0.1] }
    set pts [lsort -real -index 0 $pts]
    set f [open [file join $dir lock_ck.txt] w]
    puts $f [format "%.15e %.6f" 0.0 [expr {-[lindex $pts 0 1]}]]
    foreach p $pts { puts $f [format "%.15e %.6f" {*}$p] }
    if {$tlast ne ""} { puts $f [format "%.15e %.6f" $tlast [lindex $pts end 1]] }
    close $f
}
proc writepar {dir ui tdata tend} {
    set f [open [file join $dir lock_par.txt] w]
    puts $f "0 $ui"
    puts $f "1 $tdata"
    puts $f "2 $tend"
    close $f
}

# Crossings of a clock of period T whose rising crossings sit at phase ph0 (UI, against data
# start) plus dph(k) for cycle k (a proc name or ""), and whose falling crossings lie
# T/2 + duty later. Cycles from 0.5 ns to 46 ns.
proc crossings {T ph0 duty {dph ""}} {
    global ui tdata
    set rise {}; set fall {}
    set k 0
    for {set t [expr {$tdata + $ph0*$ui - 20*$T}]} {$t < 46e-9} {set t [expr {$t + $T}]} {
        set d [expr {$dph eq "" ? 0.0 : [$dph $t]*$ui}]
        if {$t + $d > 0.5e-9} {
            lappend rise [expr {$t + $d}]
            lappend fall [expr {$t + $d + $T/2 + $duty}]
        }
        incr k
    }
    return [list $rise $fall]
}

# Runs lockfig on a case folder; returns a dict of figures, or {} with the exit status.
proc run {dir} {
    global lockfig
    set code [catch {exec tclsh $lockfig $dir 2>@1} res opts]
    set figs [dict create status [expr {$code ? 1 : 0}] text $res]
    foreach line [split $res \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return $figs
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc case {name} { global out; set d [file join $out $name]; file delete -force $d; file mkdir $d; return $d }

# 1. Period error: a clock 0.05 % slow, no jitter, rising crossings at 0.3 UI.
set d [case period]
lassign [crossings [expr {2*$ui*1.0005}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "period: 0.05 % slow reads 0.0500 %" [expr {[dict exists $x period_err_pct] && [near [dict get $x period_err_pct] 0.05 0.0005]}] $x
# and 0.05 % fast reads the same (absolute value)
set d [case period_fast]
lassign [crossings [expr {2*$ui*0.9995}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "period: 0.05 % fast reads 0.0500 %" [expr {[dict exists $x period_err_pct] && [near [dict get $x period_err_pct] 0.05 0.0005]}] $x

# 2. Clock phase: exact period, rising crossings at 0.3 UI after data start, falling at
# 1.3 UI: mean phase 0.3 UI (a swapped edge reads 1.3, a swapped sign 1.7), no drift.
set d [case phase]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "phase: rising at 0.3 UI reads mean_phase_ui 0.3" [expr {[dict exists $x mean_phase_ui] && [near [dict get $x mean_phase_ui] 0.3 0.0005]}] $x
check "phase: no drift reads 0" [expr {[dict exists $x phase_drift_ui] && [near [dict get $x phase_drift_ui] 0.0 1e-4]}] $x
check "phase: exact period reads 0 %" [expr {[dict exists $x period_err_pct] && [near [dict get $x period_err_pct] 0.0 1e-4]}] $x

check "swing: a +-0.1 V clock reads clock_swing_mv 200" [expr {[dict exists $x clock_swing_mv] && [near [dict get $x clock_swing_mv] 200.0 0.05]}] $x

# 2b. Clock amplitude: a sampled sine of 2 UI period, rising crossings at 0.3 UI, 0.15 V
# peak, 1 ps samples: 300 mV peak-to-peak (a half or a doubled reading is off by 150 mV);
# then 0.10 V peak up to 25 ns and 0.20 V after it: the mean of 128 cycles' swings, those
# cycles that end before 25 ns at 200 mV and the rest at 400 mV.
proc writesine {dir amp {tstep ""} {amp2 ""}} {
    global ui tdata
    set pi [expr {acos(-1)}]
    set f [open [file join $dir lock_ck.txt] w]
    for {set i 0} {$i <= 46000} {incr i} {
        set t [expr {$i * 1e-12}]
        set a [expr {($tstep ne "" && $t > $tstep) ? $amp2 : $amp}]
        puts $f [format "%.15e %.9f" $t [expr {$a * sin($pi * ($t - $tdata - 0.3 * $ui) / $ui)}]]
    }
    close $f
}
set d [case swing_sine]
writesine $d 0.15; writepar $d $ui $tdata $tend
set x [run $d]
check "swing: a 0.15 V peak sine reads 300 mV" [expr {[dict exists $x clock_swing_mv] && [near [dict get $x clock_swing_mv] 300.0 0.1]}] $x
check "swing: the sine's phase reads 0.3 UI" [expr {[dict exists $x mean_phase_ui] && [near [dict get $x mean_phase_ui] 0.3 0.0005]}] $x
set d [case swing_step]
writesine $d 0.10 25e-9 0.20; writepar $d $ui $tdata $tend
set x [run $d]
# window: 128 cycles ending at 45 ns; cycles (rising to rising) ending by 25 ns at 200 mV, the
# one across 25 ns at 400 mV (its peak after the step), the rest at 400 mV
set t1 [expr {$tdata + 0.3*$ui + 2*$ui*floor(($tend - $tdata - 0.3*$ui)/(2*$ui))}]
set n200 0
for {set k 0} {$k < 128} {incr k} {
    set te [expr {$t1 - 2*$ui*(127 - $k)}]
    if {$te <= 25e-9 + 0.5*$ui} { incr n200 }
}
set want [expr {(200.0*$n200 + 400.0*(128 - $n200))/128.0}]
check "swing: a step from 0.1 to 0.2 V peak reads the mean of the cycles ([format %.1f $want] mV)" [expr {[dict exists $x clock_swing_mv] && [near [dict get $x clock_swing_mv] $want 2.0]}] $x

# 3. Phase drift: the phase steps by +0.04 UI (then, in the other order, -0.04 UI) at the
# window's middle (cycle 65 of 128, counted back from 40 ns after data start).
set d [case drift_up]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r0 f0
set rb {}; foreach t $r0 { if {$t <= $tend} { lappend rb $t } }
set tmid [lindex $rb end-64]
proc stepup {t} { global tmid; expr {$t >= $tmid - 1e-12 ? 0.04 : 0.0} }
proc stepdn {t} { global tmid; expr {$t >= $tmid - 1e-12 ? -0.04 : 0.0} }
lassign [crossings [expr {2*$ui}] 0.3 0.0 stepup] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "drift: +0.04 UI step reads 0.0400" [expr {[dict exists $x phase_drift_ui] && [near [dict get $x phase_drift_ui] 0.04 0.0005]}] $x
set d [case drift_down]
lassign [crossings [expr {2*$ui}] 0.3 0.0 stepdn] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "drift: -0.04 UI step reads 0.0400" [expr {[dict exists $x phase_drift_ui] && [near [dict get $x phase_drift_ui] 0.04 0.0005]}] $x
check "drift: -0.04 UI step, mean phase 0.28 UI" [expr {[dict exists $x mean_phase_ui] && [near [dict get $x mean_phase_ui] 0.28 0.001]}] $x

# 4. Data-dependent jitter: falling crossings 4 ps late (duty error): the crossings sit
# half at -2 ps and half at +2 ps about the fitted grid: 2.0 ps rms.
set d [case ddj_duty]
lassign [crossings [expr {2*$ui}] 0.3 4e-12] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "ddj: 4 ps duty error reads 2.00 ps rms" [expr {[dict exists $x ddj_rms_ps] && [near [dict get $x ddj_rms_ps] 2.0 0.01]}] $x
check "duty: falling crossings 4 ps late read duty_err_ps -2.00" [expr {[dict exists $x duty_err_ps] && [near [dict get $x duty_err_ps] -2.0 0.01]}] $x
# and 4 ps early: the rising crossings then sit late on the grid, +2.00
set d [case duty_early]
lassign [crossings [expr {2*$ui}] 0.3 -4e-12] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "duty: falling crossings 4 ps early read duty_err_ps +2.00" [expr {[dict exists $x duty_err_ps] && [near [dict get $x duty_err_ps] 2.0 0.01]}] $x
check "ddj: 4 ps early duty error reads 2.00 ps rms" [expr {[dict exists $x ddj_rms_ps] && [near [dict get $x ddj_rms_ps] 2.0 0.01]}] $x
check "ddj: no jitter reads 0" [expr {[dict exists [run [file join $out phase]] ddj_rms_ps] && [near [dict get [run [file join $out phase]] ddj_rms_ps] 0.0 0.001]}] ""
# every other rising crossing 6 ps late: rising deviations +-3 ps about their mean, the
# falling ones with them: rms 3.0 ps
set d [case ddj_alt]
set k 0
proc alt {t} { global k ui; incr k; expr {($k % 2) ? 6e-12/$ui : 0.0} }
lassign [crossings [expr {2*$ui}] 0.3 0.0 alt] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set x [run $d]
check "ddj: alternate cycles 6 ps late read 3.00 ps rms" [expr {[dict exists $x ddj_rms_ps] && [near [dict get $x ddj_rms_ps] 3.0 0.01]}] $x
check "duty: alternate cycles late on both edges read duty_err_ps 0" [expr {[dict exists $x duty_err_ps] && [near [dict get $x duty_err_ps] 0.0 0.01]}] $x

# 5. Power: 40 mW, then 50 mW from the window's middle: the mean over the window is 45 mW.
set d [case power]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set rb {}; foreach t $r { if {$t <= $tend} { lappend rb $t } }
set t0 [lindex $rb end-128]; set t1 [lindex $rb end]; set tm [expr {($t0 + $t1)/2}]
set fp [open [file join $d power.txt] w]
foreach {t p} [list 0 0.040 [expr {$tm - 1e-15}] 0.040 $tm 0.050 46e-9 0.050] { puts $fp "$t $p" }
close $fp
set x [run $d]
check "power: 40 then 50 mW reads 45.0 mW" [expr {[dict exists $x total_mw] && [near [dict get $x total_mw] 45.0 0.01]}] $x

# 6. Inputs that must fail (exit 1, no figure).
set d [case missing_ck]
writepar $d $ui $tdata $tend
set x [run $d]
check "missing lock_ck.txt fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x
set d [case missing_par]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r f
writeclock $d $r $f 46e-9
set x [run $d]
check "missing lock_par.txt fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x
set d [case garbled]
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set fh [open [file join $d lock_ck.txt] a]; puts $fh "3.1e-8 nan-ish"; close $fh
set x [run $d]
check "garbled line fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x
set d [case short]
set rs {}; set fs {}
foreach t $r fl $f { if {$t < 30e-9} { lappend rs $t; lappend fs $fl } }
writeclock $d $rs $fs; writepar $d $ui $tdata $tend
set x [run $d]
check "a run that ends before the window's end fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x
set d [case two_par]
writeclock $d $r $f 46e-9
set fh [open [file join $d lock_par.txt] w]; puts $fh "0 $ui"; puts $fh "1 $tdata"; close $fh
set x [run $d]
check "lock_par.txt with two values fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x
set d [case no_clock]
set fh [open [file join $d lock_ck.txt] w]; puts $fh "0 -0.1"; puts $fh "4.6e-8 -0.1"; close $fh
writepar $d $ui $tdata $tend
set x [run $d]
check "a clock that never crosses fails" [expr {[dict get $x status] == 1 && ![dict exists $x period_err_pct]}] $x

# An optional input of lockfig's (lock_div.txt, lock_inj.txt): garbled text in it, written into
# the case folder dir, must fail with no figure; a new case without it gives every figure but
# its own. r and f are the clock's crossings for that new case.
proc optional_input {label dir file figure garbled r f} {
    global ui tdata tend
    set fh [open [file join $dir $file] w]; puts -nonewline $fh $garbled; close $fh
    set x [run $dir]
    check "$label: a garbled $file fails" [expr {[dict get $x status] == 1 && ![dict exists $x $figure]}] $x
    set d [case [string map {" " _} $label]_none]
    writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
    set x [run $d]
    check "$label: no $file, no $figure" [expr {![dict exists $x $figure] && [dict exists $x period_err_pct]}] $x
}

# Divided clock: CKDIV as v(ckdiv) - VDDD/2, a square wave of period P (+-0.6 V, 10 ps
# edges) over 0-46 ns. At 2 UI x 32 the figure is 153.1094 MHz (a half reads 76.55, a double
# 306.2); at 2 UI x 34 it is 144.1029 (one stage too many is no near miss).
proc writediv {dir P {stop ""}} {
    set f [open [file join $dir lock_div.txt] w]
    set t 0.0; set v -0.6
    puts $f [format "%.15e %.3f" 0.0 -0.6]
    for {set t [expr {$P/3}]} {$t < 46e-9} {set t [expr {$t + $P/2}]} {
        if {$stop ne "" && $t > $stop} break
        puts $f [format "%.15e %.3f" $t $v]
        set v [expr {-$v}]
        puts $f [format "%.15e %.3f" [expr {$t + 10e-12}] $v]
    }
    puts $f [format "%.15e %.3f" 46e-9 $v]
    close $f
}
set d [case ckdiv]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
writediv $d [expr {64*$ui}]
set x [run $d]
check "ckdiv: 2 UI x 32 reads 153.1094 MHz" [expr {[dict exists $x ckdiv_mhz] && [near [dict get $x ckdiv_mhz] 153.1094 0.002]}] $x
writediv $d [expr {68*$ui}]
set x [run $d]
check "ckdiv: 2 UI x 34 reads 144.1029 MHz" [expr {[dict exists $x ckdiv_mhz] && [near [dict get $x ckdiv_mhz] 144.1029 0.002]}] $x
# a divider that stops toggling before the window gives no figure, the others stay
writediv $d [expr {64*$ui}] 10e-9
set x [run $d]
check "ckdiv: stopped before the window gives no ckdiv_mhz" [expr {![dict exists $x ckdiv_mhz] && [dict exists $x period_err_pct]}] $x
optional_input ckdiv $d lock_div.txt ckdiv_mhz "0 -0.6\n1e-9 0.6 0.6\n" $r $f

# Lock time after the INJEN edge: rising crossings 0.5 UI off the grid until 12 ns, then at
# 0.3 UI; INJEN's edge at 5 ns: the first crossing at or after 12 ns, less 5 ns. A phase
# that comes to the grid from 0.08 UI off (inside the band) counts from its first crossing.
set d [case injlock]
proc late {t} { expr {$t < 12e-9 ? 0.5 : 0.0} }
lassign [crossings [expr {2*$ui}] 0.3 0.0 late] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set fh [open [file join $d lock_inj.txt] w]; puts $fh "0 5e-9"; close $fh
# the first crossing of the unshifted grid at or after 12 ns
lassign [crossings [expr {2*$ui}] 0.3 0.0] r0 f0
set first ""
foreach t $r0 { if {$t >= 12e-9 && $first eq ""} { set first $t } }
set want [expr {($first - 5e-9)*1e9}]
set x [run $d]
check "lock time: on the grid from 12 ns, INJEN at 5 ns reads [format %.3f $want] ns" [expr {[dict exists $x lock_after_inj_ns] && [near [dict get $x lock_after_inj_ns] $want 0.002]}] $x
# a run whose crossings sit 0.5 UI early (the other side) also settles at the same crossing
proc early {t} { expr {$t < 12e-9 ? -0.5 : 0.0} }
lassign [crossings [expr {2*$ui}] 0.3 0.0 early] r f
writeclock $d $r $f 46e-9
set x [run $d]
check "lock time: 0.5 UI early until 12 ns reads the same" [expr {[dict exists $x lock_after_inj_ns] && [near [dict get $x lock_after_inj_ns] $want 0.002]}] $x
# INJEN at 0 reads 5 ns more
set fh [open [file join $d lock_inj.txt] w]; puts $fh "0 0"; close $fh
set x [run $d]
check "lock time: INJEN at 0 reads 5 ns more" [expr {[dict exists $x lock_after_inj_ns] && [near [dict get $x lock_after_inj_ns] [expr {$want + 5.0}] 0.002]}] $x
# a clock on the grid throughout lies in the band before the edge: 0
set d [case injlock_always]
lassign [crossings [expr {2*$ui}] 0.3 0.0] r f
writeclock $d $r $f 46e-9; writepar $d $ui $tdata $tend
set fh [open [file join $d lock_inj.txt] w]; puts $fh "0 5e-9"; close $fh
set x [run $d]
check "lock time: locked throughout reads 0" [expr {[dict exists $x lock_after_inj_ns] && [near [dict get $x lock_after_inj_ns] 0.0 1e-6]}] $x
set fh [open [file join $d lock_inj.txt] w]; puts $fh "0 5e-9"; puts $fh "1 6e-9"; close $fh
set x [run $d]
check "lock time: lock_inj.txt with two values fails" [expr {[dict get $x status] == 1 && ![dict exists $x lock_after_inj_ns]}] $x
optional_input "lock time" $d lock_inj.txt lock_after_inj_ns "0 five\n" $r $f

puts "lockfig: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
