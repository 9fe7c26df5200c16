#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set script [file join $root scripts plots.tcl]
set case [file join $root tests cases plots run]
set curves [file join $root tests cases plots model_phase.txt]
set params [file join $root tests cases plots params]
# Usage: tclsh tests/plots_test.tcl [BUILD_DIR]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests plots]}]]
file delete -force $out
file mkdir $out
source [file join $root scripts plots_lib.tcl]

set npass 0
set nfail 0
proc check {name ok {detail ""}} {
    global npass nfail
    if {$ok} { incr npass; puts "pass: $name" } else { incr nfail; puts "FAIL: $name ($detail)" }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# true when the script fails (a Tcl error), with the message matching pattern
proc fails {script {pattern *}} {
    set code [catch {uplevel 1 $script} msg]
    expr {$code == 1 && [string match -nocase $pattern $msg]}
}
proc wfile {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f }

set ui 102.0512e-12
set tdata 5e-9
set pi [expr {acos(-1)}]

# --- 1. A sine of known period (2 UI) and phase: rising crossings at t_data + 0.3 UI + 2k UI,
# falling ones 1 UI later; sampled every 1 ps (the crossings to 1e-3 UI, the phase too).
set rows {}
for {set i 0} {$i <= 30000} {incr i} {
    set t [expr {$i*1e-12}]
    lappend rows [list $t [expr {0.2*sin($pi*(($t - $tdata)/$ui - 0.3))}]]
}
lassign [plots::crossings $rows] rise fall
set worst 0.0
foreach t $rise {
    set k [expr {round((($t - $tdata)/$ui - 0.3)/2.0)}]
    set worst [expr {max($worst, abs(($t - $tdata)/$ui - 0.3 - 2.0*$k))}]
}
check "sine: [llength $rise] rising crossings on the 2-UI grid at 0.3 UI (worst [format %.1e $worst] UI)" \
    [expr {[llength $rise] == 147 && $worst < 1e-3}] "[llength $rise] crossings"
set worst 0.0
foreach t $fall {
    set k [expr {round((($t - $tdata)/$ui - 1.3)/2.0)}]
    set worst [expr {max($worst, abs(($t - $tdata)/$ui - 1.3 - 2.0*$k))}]
}
check "sine: falling crossings at 1.3 UI (worst [format %.1e $worst] UI)" [expr {[llength $fall] == 147 && $worst < 1e-3}] [llength $fall]
set w [plots::window $rise 28e-9]
check "window: 129 rising crossings, the last at or before t_end" \
    [expr {[llength $w] == 129 && [lindex $w end] <= 28e-9 && [lindex $rise [expr {[lsearch -exact -real $rise [lindex $w end]] + 1}]] > 28e-9}]
set ph [plots::clockphase $rise $tdata $ui [lindex $w 0]]
set worst 0.0
foreach x $ph { set worst [expr {max($worst, abs($x - 0.3))}] }
check "sine: clock phase of every rising crossing 0.300 UI (worst [format %.1e $worst])" [expr {$worst < 1e-3}]
set dev [plots::deviations [concat $w $fall] $tdata $ui]
check "sine: deviations from the 1-UI grid all 0" [expr {[plots::rms $dev] < 1e-3}] [plots::rms $dev]
check "window: fewer than 129 rising crossings before t_end fails" [fails {plots::window $rise 20e-9} "*129 wanted*"]

# --- 2. Edges and signs: a clock whose rising edges lead by 0.25 UI (at t_data + 0.25 UI +
# 2k UI) reads 0.25, not 0.75 (sign), 1.75 / -0.25 (sign, mod 2), 1.25 (swapped edges) or
# 0.125 (a factor of 2); the inverted clock (ckp and ckn swapped) reads 1.25.
proc squareclock {ph0 {inv 0} {t1 46e-9}} {
    global ui tdata
    set rows {}
    for {set t [expr {$tdata + ($ph0 - 20)*$ui}]} {$t < $t1} {set t [expr {$t + 2*$ui}]} {
        foreach {dt v} [list -1e-12 -0.1 1e-12 0.1 [expr {$ui - 1e-12}] 0.1 [expr {$ui + 1e-12}] -0.1] {
            lappend rows [list [expr {$t + $dt}] [expr {$inv ? -$v : $v}]]
        }
    }
    return $rows
}
lassign [plots::crossings [squareclock 0.25]] rise fall
set w [plots::window $rise 40e-9]
set ph [plots::clockphase $rise $tdata $ui [lindex $w 0]]
set i0 [lsearch -exact -real $rise [lindex $w 0]]
set m [plots::mean [lrange $ph $i0 [expr {$i0 + 127}]]]
check "lead by 0.25 UI reads 0.2500 (read [format %.4f $m])" [near $m 0.25 1e-6]
check "lead by 0.25 UI: modulo 1 UI about 0.1 reads 0.25" [near [plots::wrap1 $m 0.1] 0.25 1e-9]
lassign [plots::crossings [squareclock 0.25 1]] rise fall
set w [plots::window $rise 40e-9]
set ph [plots::clockphase $rise $tdata $ui [lindex $w 0]]
check "inverted clock (edges swapped) reads 1.25" [near [lindex $ph end] 1.25 1e-6] [lindex $ph end]
check "phase2: 0.25 UI before data start reads 1.75" [near [plots::phase2 [expr {$tdata - 0.25*$ui}] $tdata $ui] 1.75 1e-9]

# --- 3. Unwrapping: a clock 0.2 % fast drifts backwards through the 2-UI wrap: the phase
# runs on continuously (no 2-UI jumps) and the window's first crossing reads in [0, 2).
set rise {}
for {set k -10} {$k < 200} {incr k} { lappend rise [expr {$tdata + 0.05*$ui + $k*2*$ui*0.998}] }
set w [plots::window $rise 35e-9]
set ph [plots::clockphase $rise $tdata $ui [lindex $w 0]]
set jump 0.0
for {set i 1} {$i < [llength $ph]} {incr i} { set jump [expr {max($jump, abs([lindex $ph $i] - [lindex $ph [expr {$i - 1}]]))}] }
set i0 [lsearch -exact -real $rise [lindex $w 0]]
check "unwrap: steps of 0.004 UI only (largest [format %.4f $jump]) across the wrap" [expr {$jump < 0.0041 && [tcl::mathfunc::max {*}$ph] > 2.0}]
check "unwrap: the window's first crossing reads its phase in \[0, 2)" \
    [near [lindex $ph $i0] [plots::phase2 [lindex $w 0] $tdata $ui] 1e-12]

# --- 4. Deviations with a known rms: falling crossings 4 ps late: +-2 ps about the grid
# (2.00 ps rms); on a grid offset by 0.5 UI (the wrap) the same; alternate +-1.5 ps.
set r {}; set f {}
for {set k 0} {$k < 129} {incr k} { lappend r [expr {$tdata + 0.3*$ui + 2*$k*$ui}] }
foreach t [lrange $r 0 127] { lappend f [expr {$t + $ui + 4e-12}] }
set d [plots::deviations [concat $r $f] $tdata $ui]
set rps [expr {[plots::rms $d]*$ui*1e12}]
set dr [expr {[plots::mean [lrange $d 0 128]]*$ui*1e12}]
check "deviations: 4 ps duty error reads 2.000 ps rms ([format %.4f $rps]), rising at -2 ps" \
    [expr {[near $rps 2.0 1e-3] && [near $dr [expr {-2.0*128/128.5}] 0.02]}]
set d [plots::deviations [lmap t [concat $r $f] {expr {$t + 0.2*$ui}}] $tdata $ui]
check "deviations: the same on a grid at 0.5 UI (the wrap)" [near [expr {[plots::rms $d]*$ui*1e12}] 2.0 1e-3]
set a {}
for {set k 0} {$k < 200} {incr k} { lappend a [expr {$tdata + $k*$ui + (($k % 2) ? 1.5e-12 : -1.5e-12)}] }
check "deviations: alternate +-1.5 ps read 1.500 ps rms" [near [expr {[plots::rms [plots::deviations $a $tdata $ui]]*$ui*1e12}] 1.5 1e-3]
check "rms of {1 -1 3 -3} is sqrt(5)" [near [plots::rms {1 -1 3 -3}] [expr {sqrt(5)}] 1e-12]

# --- 5. A lock run folder (square clock at 0.25 UI, duty error 4 ps): lockrun and the
# check against post.log; post.log off by 0.01 UI fails.
set dir [file join $out lockrun]
file mkdir $dir
set s ""
for {set t [expr {$tdata + 0.25*$ui - 10*2*$ui}]} {$t < 46e-9} {set t [expr {$t + 2*$ui}]} {
    append s [format "%.15e -0.1\n%.15e 0.1\n%.15e 0.1\n%.15e -0.1\n" [expr {$t - 1e-12}] [expr {$t + 1e-12}] \
        [expr {$t + $ui + 3e-12}] [expr {$t + $ui + 5e-12}]]
}
wfile [file join $dir lock_ck.txt] $s
wfile [file join $dir lock_par.txt] "0 $ui\n1 $tdata\n2 45e-9\n"
set x [plots::lockrun $dir]
check "lockrun: mean phase 0.2500, DDJ 2.000 ps, window start in the last 128 cycles" \
    [expr {[near [dict get $x mean_phase] 0.25 1e-6] && [near [dict get $x ddj_ps] 2.0 1e-3]
           && [near [dict get $x window_start_ns] [expr {(45e-9 - $tdata)*1e9 - 128*2*$ui*1e9}] 2*$ui*1e9]}] $x
check "lockrun: rising deviations -2 ps, falling +2 ps" \
    [expr {[near [plots::mean [dict get $x devr]] -2.0 0.02] && [near [plots::mean [dict get $x devf]] 2.0 0.02]}]
set post [exec tclsh [file join $root benches lockfig.tcl] $dir]
wfile [file join $dir post.log] $post
check "lockrun agrees with benches/lockfig.tcl's post.log" [expr {![catch {plots::crosscheck $dir $x}]}]
wfile [file join $dir post.log] [string map {"mean_phase_ui = 0.2500" "mean_phase_ui = 0.2600"} $post]
check "post.log 0.01 UI off fails" [fails {plots::crosscheck $dir $x} "*mean_phase_ui computed*"]

# --- 6. Histogram bins, axis scaling, detuning, modulo 1.
set h [plots::histogram {0.1 0.2 0.6 1.4 -0.1 0.0} 0.5]
check "histogram: bins on multiples of 0.5, every value once" [expr {$h eq {{-0.5 1} {0.0 3} {0.5 1} {1.0 1}}}] $h
set h [plots::histograms [list {-0.2 0.3 0.3} {0.7}] 0.5 -0.5 1.0]
check "histograms: common bins" [expr {$h eq {{-0.5 1 0} {0.0 2 0} {0.5 0 1}}}] $h
proc scaled {got want} { foreach g $got w $want { if {$g eq "" || $w eq "" || abs($g - $w) > 1e-9*max(1.0, abs($w))} { return 0 } }; return 1 }
check "nicescale 3110..8692: 3000..9000 by 1000" [scaled [plots::nicescale 3110 8692 6] {3000 9000 1000}] [plots::nicescale 3110 8692 6]
check "nicescale -44..44 in 8: -60..60 by 20" [scaled [plots::nicescale -44 44 8] {-60 60 20}] [plots::nicescale -44 44 8]
check "nicescale 0.48..1.17: 0.4..1.2 by 0.2" [scaled [plots::nicescale 0.48 1.17 6] {0.4 1.2 0.2}] [plots::nicescale 0.48 1.17 6]
check "nicescale 0..127 in 5: 0..150 by 50" [scaled [plots::nicescale 0 127 5] {0 150 50}] [plots::nicescale 0 127 5]
check "ticks -0.35..0.65 by 0.1: -0.3 .. 0.6 on the step, 0.0 not -0.0" [expr {[plots::ticks -0.35 0.65 0.1] eq {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6}}] [plots::ticks -0.35 0.65 0.1]
check "ticks 0..1 by 0.25 keep two decimals" [expr {[plots::ticks 0 1 0.25] eq {0.00 0.25 0.50 0.75 1.00}}] [plots::ticks 0 1 0.25]
check "detuning: bit rate 2 (4893.11 + 40) MHz reads +40.000 MHz" [near [plots::detuning [expr {1.0/(2*(4893.11 + 40)*1e6)}] 4893.11] 40.0 1e-6]
check "detuning: the lock run's UI 102.0512 ps at f_fr 4893.11 reads +6.39 MHz" [near [plots::detuning 102.0512e-12 4893.11] 6.39 0.01]
check "wrap1: 1.9623 about 0.1 reads -0.0377" [near [plots::wrap1 1.9623 0.1] -0.0377 1e-9]
set c [plots::circmean1 {0.95 0.05 1.0}]
check "circmean1 of 0.95, 0.05, 1.0 is 0 (mod 1)" [expr {[near $c 0.0 1e-9] || [near $c 1.0 1e-9]}] $c

# --- 7. Readers: garbled and missing inputs fail.
set g [file join $out garbled]
file mkdir $g
wfile $g/a.txt "1 2\n3 x4\n"
check "numbers: a word in a number column fails" [fails {plots::numbers $g/a.txt 2} "*not a number*"]
wfile $g/b.txt "1 2\n3\n"
check "numbers: a short line fails" [fails {plots::numbers $g/b.txt 2} "*columns wanted*"]
wfile $g/e.txt ""
check "numbers: an empty file fails" [fails {plots::numbers $g/e.txt 2} "*no data*"]
check "numbers: a missing file fails" [fails {plots::numbers $g/none.txt 2} "missing*"]
file mkdir $g/par
wfile $g/par/lock_par.txt "0 1e-10\n1 5e-9\n"
check "lock_par.txt with 2 values fails" [fails {plots::readpar $g/par} "*3 values wanted*"]
wfile $g/t1.log "trim: pass 1 code 64 f_mhz 5235.95 vbn_v 0.3\n"
check "run.log without 'trim: final' fails" [fails {plots::readtrim $g/t1.log} "*no 'trim: final'*"]
wfile $g/t2.log "trim: pass 1 code 6x f_mhz 5235.95 vbn_v 0.3\ntrim: final code 50 f_mhz 4893.11 step_mhz 24.08 ok 1\n"
check "run.log with a garbled pass fails" [fails {plots::readtrim $g/t2.log} "*garbled*"]
wfile $g/t3.log "trim: pass 1 code 64 f_mhz 0 vbn_v 0.3\ntrim: pass 2 code 50 f_mhz 4893.11 vbn_v 0.3\ntrim: pass 3 code 50 f_mhz 4893.11 (reading of an earlier pass)\ntrim: final code 50 f_mhz 4893.11 step_mhz 24.08 ok 1\n"
set tr [plots::readtrim $g/t3.log]
check "run.log: 2 passes (repeat left out), final code 50" [expr {[dict get $tr passes] eq {{64 0} {50 4893.11}} && [lindex [dict get $tr final] 0] == 50}] $tr
wfile $g/t4.log "trim: pass 1 code 32 f_mhz 4300.5 vbn_v 0.3 coarse\ntrim: pass 2 code 96 f_mhz 5600.5 vbn_v 0.3 coarse\ntrim: pass 3 code 50 f_mhz 4893.11 vbn_v 0.3\ntrim: final code 50 f_mhz 4893.11 step_mhz 24.08 ok 1\n"
set tr [plots::readtrim $g/t4.log]
check "run.log: coarse readings left out, 1 pass" [expr {[dict get $tr passes] eq {{50 4893.11}}}] $tr
wfile $g/p.txt "fr 0 3777.82\nfr 32 abc\n"
check "params.txt with a garbled fr line fails" [fails {plots::readfr $g/p.txt} "*fr CODE MHZ*"]
wfile $g/m.txt "tt -40 0.1\nxx 40 0.2\n"
check "model curves with an unknown corner fail" [fails {plots::readcurves $g/m.txt} "*corner detune_mhz phase_ui*"]
wfile $g/post.log "mean_phase_ui = 0.1\n"
check "post.log without window_start_ns fails" [fails {plots::readpost $g/post.log} "*no window_start_ns*"]

# --- 8. End to end on tests/cases/plots/run: four PNGs of 800 x 500, small; then failures.
# the synthetic case's parameter files unless the call names its own
proc runplots {args} {
    global script params
    if {"--params" ni $args} { lappend args --params $params }
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} res]
    return [list $code $res]
}
set png [file join $out png]
lassign [runplots $case $png --model $curves --label "synthetic case"] code res
check "plots.tcl on the synthetic case exits 0" [expr {$code == 0}] $res
foreach p {fr_code lock_transient phase_detune ddj} {
    set fn [file join $png $p.png]
    set ok [file exists $fn]
    set size ""
    if {$ok} { catch {exec magick identify -format %wx%h $fn} size }
    check "$p.png exists, 800x500 ($size), under 60 kB" [expr {$ok && $size eq "800x500" && [file size $fn] < 60000}] \
        "exists $ok size $size"
}
check "no scratch .mvg left" [expr {[llength [glob -nocomplain -directory $png *.mvg]] == 0}]

# broken copies of the case
proc broken {name edit} {
    global case out
    set d [file join $out broken $name]
    file delete -force $d; file mkdir [file dirname $d]
    file copy $case $d
    uplevel 1 [list set d $d]
    uplevel 1 $edit
    return $d
}
set d [broken garbled_ck { wfile [file join $d lock tt_vin_pp_0.04 lock_ck.txt] "0 -1\n1e-10 x\n" }]
lassign [runplots $d [file join $out bpng]] code res
check "garbled lock_ck.txt: exit 1, 'plots: ... not a number'" [expr {$code != 0 && [string match "plots: *not a number*" $res]}] $res
set d [broken missing_post { file delete [file join $d detune ss_hot_detune_mhz_40 post.log] }]
lassign [runplots $d [file join $out bpng]] code res
check "missing detune post.log: exit 1, 'plots: missing ...'" [expr {$code != 0 && [string match "plots: missing*post.log*" $res]}] $res
set pd [file join $out broken params_noffhot]
file delete -force $pd; file copy $params $pd; file delete [file join $pd ff_hot.txt]
lassign [runplots $case [file join $out bpng] --params $pd] code res
check "missing parameter file: exit 1" [expr {$code != 0 && [string match "plots: missing*ff_hot.txt*" $res]}] $res
set d [broken post_off { wfile [file join $d lock tt_vin_pp_1.0 post.log] "mean_phase_ui = 0.5\nwindow_start_ns = 4.8062\nddj_rms_ps = 0.6271\n" }]
lassign [runplots $d [file join $out bpng]] code res
check "post.log disagreeing with the clock: exit 1" [expr {$code != 0 && [string match "plots: *mean_phase_ui computed*" $res]}] $res
set d [broken no_final { wfile [file join $d lock tt_vin_pp_0.04 run.log] "trim: pass 1 code 50 f_mhz 4893.11 vbn_v 0.3\n" }]
lassign [runplots $d [file join $out bpng]] code res
check "lock run.log without a trim final line: exit 1" [expr {$code != 0 && [string match "plots: *trim: final*" $res]}] $res
lassign [runplots [file join $out nosuchrun] [file join $out bpng]] code res
check "missing run folder: exit 1" [expr {$code != 0 && [string match "plots: missing run folder*" $res]}] $res
lassign [runplots $case [file join $out bpng] --model [file join $out nosuch.txt]] code res
check "--model with a missing file: exit 1" [expr {$code != 0 && [string match "plots: missing*nosuch.txt*" $res]}] $res
wfile [file join $out badmodel.txt] "tt -40 0.1\ntt 40\n"
lassign [runplots $case [file join $out bpng] --model [file join $out badmodel.txt]] code res
check "--model with a garbled file: exit 1" [expr {$code != 0 && [string match "plots: *badmodel.txt line 2*" $res]}] $res
# without magick: PATH holding only an empty folder
set empty [file join $out emptypath]
file mkdir $empty
set savedpath $env(PATH)
set env(PATH) $empty
lassign [runplots $case [file join $out bpng]] code res
set env(PATH) $savedpath
check "no magick on PATH: exit 1, says so" [expr {$code != 0 && [string match "plots: *magick*not found*" $res]}] $res

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
