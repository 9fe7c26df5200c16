#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params fit.tcl]
set failed 0
proc check {name ok detail} {
    global failed
    if {$ok} { puts "PASS $name ($detail)" } else { puts "FAIL $name ($detail)"; incr failed }
}

# f_b with the clock d above the centre fr + shift x pulse x f_b, as bench model_params sets it
proc bitrate {frs shift pw d} { return [expr {($frs + $d) / (0.5 - $shift * $pw)}] }

# name omega (rad/s) psi (rad) fr shift (Hz) latency pulse (s): near the tt and ss_hot readings
set cases {
    tt_like     9.0e9 -3.02  4881.6e6 -0.26e6  9.5e-12  48.3e-12
    sshot_like  5.8e9 -3.116 4897.0e6 -0.07e6 11.8e-12  47.6e-12
    other_psi   7.0e9  1.2   4900.0e6  2.0e6  10.0e-12  45.0e-12
}
set delta 30e6
foreach {name om psi frs sh lat pw} $cases {
    set fbp [bitrate $frs $sh $pw $delta]
    set fbm [bitrate $frs $sh $pw [expr {-$delta}]]
    set xp [map_x $om $psi $frs $sh $lat $pw [expr {1.0 / $fbp}]]
    set xm [map_x $om $psi $frs $sh $lat $pw [expr {1.0 / $fbm}]]
    if {[catch {fit_injection $xp $xm $fbp $fbm $frs $sh $lat $pw $delta} fit]} {
        check $name 0 "fit failed: $fit"
        continue
    }
    set eo [expr {abs([dict get $fit omega] / $om - 1)}]
    set ep [expr {abs([wrap [expr {[dict get $fit psi] - $psi + $PI}] [expr {2 * $PI}]] - $PI)}]
    check $name [expr {$eo < 1e-4 && $ep < 1e-4}] \
        [format "omega_l %.5g against %.5g, psi %.5f against %.5f" [dict get $fit omega] $om [dict get $fit psi] $psi]
    # the averaged first fit alone is off by several per cent: the refinement matters
    set ea [expr {abs([dict get $fit omega_avg] / $om - 1)}]
    puts "     averaged fit alone: omega_l off by [format %.2f [expr {$ea * 100}]] %"
    # swapped readings: the phase must fall as the bit rate rises, so this has no solution
    set rc [catch {fit_injection $xm $xp $fbp $fbm $frs $sh $lat $pw $delta} msg]
    check ${name}_swapped $rc [expr {$rc ? "fails: $msg" : "gave a fit"}]
}
# equal readings (not locked, or the same run twice): no solution
set rc [catch {fit_injection 1.0 1.0 9.8e9 9.7e9 4.9e9 0 1e-11 4.8e-11 30e6} msg]
check equal_readings $rc [expr {$rc ? "fails" : "gave a fit"}]

puts "model_fit_test: $failed failed"
exit [expr {$failed ? 1 : 0}]
