#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here plots_lib.tcl]

proc fail {msg} { puts stderr "plots: $msg"; exit 1 }

# Usage: tclsh scripts/plots.tcl [RUN_FOLDER [OUT_FOLDER]] [--model FILE] [--label TEXT] [--params DIR]
set pos {}
set modelfile ""
set label ""
set pdir model/params
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --model { incr i; if {$i >= $argc} { fail "--model needs a file" }; set modelfile [lindex $argv $i] }
        --label { incr i; if {$i >= $argc} { fail "--label needs a text" }; set label [lindex $argv $i] }
        --params { incr i; if {$i >= $argc} { fail "--params needs a folder" }; set pdir [lindex $argv $i] }
        default {
            if {[string match -* $a]} { fail "unknown option $a (usage: plots.tcl \[RUN_FOLDER \[OUT_FOLDER\]\] \[--model FILE\] \[--label TEXT\] \[--params DIR\])" }
            lappend pos $a
        }
    }
}
if {[llength $pos] > 2} { fail "too many arguments: $pos" }
set run [expr {[llength $pos] > 0 ? [lindex $pos 0] : "build/signoff/tanlock/spec"}]
set out [expr {[llength $pos] > 1 ? [lindex $pos 1] : "doc/plots"}]
if {$label eq ""} { set label "run folder $run" }

if {[auto_execok magick] eq ""} { fail "ImageMagick's `magick` not found on PATH (it renders the plots)" }
if {![file isdirectory $run]} { fail "missing run folder $run" }

set W 800; set H 500
set M {84 22 40 100}
set target 4899.5
set corners $plots::corners
proc col {c} { dict get $plots::colour $c }
proc shp {c} { dict get $plots::shape $c }

proc main {} {
    global run out modelfile label W H M target corners pdir
    file mkdir $out
    set t0 [clock milliseconds]

    # ---------------------------------------------------------------------------------
    # 1. fr_code.png: the trim search's readings (bench lock at 40 mVpp, coarse readings left
    # out) and the phase model's tables, five corners
    set reads [dict create]; set tables [dict create]; set zeros [dict create]
    set all {}
    foreach c $corners {
        set tlog [file join $run lock ${c}_vin_pp_0.04 run.log]
        set tr [plots::readtrim $tlog]
        set fr [plots::readfr [file join $pdir $c.txt]]
        set ok {}; set z {}
        foreach p [dict get $tr passes] {
            if {[lindex $p 1] > 0} { lappend ok $p } else { lappend z [lindex $p 0] }
        }
        if {[llength $ok] == 0} { error "$tlog: no trim pass read a frequency" }
        dict set reads $c $ok; dict set zeros $c $z; dict set tables $c $fr
        foreach p [concat $ok $fr] { lappend all [lindex $p 1] }
    }
    lassign [plots::nicescale [tcl::mathfunc::min {*}$all $target] [tcl::mathfunc::max {*}$all $target] 6] y0 y1 ys
    plots::fig::begin $W $H $M
    plots::fig::scale 0 128 $y0 $y1
    plots::fig::axes [plots::ticks 0 128 16] [plots::ticks $y0 $y1 $ys] "code (7-bit tail DAC)" \
        "free-running frequency (MHz)" "Free-running frequency against code, five corners"
    plots::fig::clipon
    plots::fig::line [list [list 0 $target] [list 128 $target]] #777777 1.2 "7 4"
    foreach c $corners { plots::fig::line [dict get $tables $c] [col $c] 1.5 }
    set nz 0
    set zstack [dict create]
    foreach c $corners {
        foreach p [dict get $reads $c] { plots::fig::marker {*}$p [shp $c] [col $c] 4.5 }
        foreach k [dict get $zeros $c] {
            # stacked upwards where several corners read 0 at one code
            set up [expr {[dict exists $zstack $k] ? [dict get $zstack $k] : 0}]
            dict set zstack $k [expr {$up + 1}]
            plots::fig::pmarker [plots::fig::X $k] [expr {[plots::fig::Y $y0] - 7 - 11*$up}] [shp $c] [col $c] 4.5 0
            incr nz
        }
    }
    plots::fig::clipoff
    set leg {}
    foreach c $corners { lappend leg [list $c [col $c] markerline [shp $c]] }
    lappend leg [list "target 4899.5 MHz" #777777 line "7 4"]
    plots::fig::legend 96 50 $leg
    plots::fig::caption [list \
        "Markers: the trim search's normal readings (bench lock at 40 mVpp, pass by pass; coarse ones left out); lines:" \
        "the phase model's table (block runs, model/params). Open markers on the axis: $nz passes that read 0." \
        "$label."]
    plots::fig::write [file join $out fr_code.png]

    # ---------------------------------------------------------------------------------
    # 2. lock_transient.png (and the tt 40 mVpp run for ddj.png)
    set runs [list 0.04 "40 mVpp" #1f77b4 1.0 "1 Vpp" #d62728]
    set lr [dict create]
    set xs {}; set ys {}
    foreach {v name cl} $runs {
        set dir [file join $run lock tt_vin_pp_$v]
        set r [plots::lockrun $dir]
        set p [plots::crosscheck $dir $r]
        set code [lindex [dict get [plots::readtrim [file join $dir run.log]] final] 0]
        dict set r code $code
        dict set lr $v $r
        foreach t [dict get $r rise] { lappend xs [expr {($t - [dict get $r tdata])*1e9}] }
        lappend ys {*}[dict get $r ph]
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xend [expr {([dict get $lr 0.04 tend] - [dict get $lr 0.04 tdata])*1e9}]
    lassign [plots::nicescale [expr {min($xmin, 0.0)}] [expr {max($xend, [tcl::mathfunc::max {*}$xs])}] 10] x0 x1 xs_
    lassign [plots::nicescale [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 6] y0 y1 ys_
    plots::fig::begin $W $H $M
    plots::fig::scale $x0 $x1 $y0 $y1
    set r [dict get $lr 0.04]
    plots::fig::box [dict get $r window_start_ns] $y0 [expr {([dict get $r tend] - [dict get $r tdata])*1e9}] $y1 #f0f0f0
    plots::fig::axes [plots::ticks $x0 $x1 $xs_] [plots::ticks $y0 $y1 $ys_] "time from data start (ns)" \
        "clock phase (UI)" "Lock transient: clock phase of each rising crossing, tt"
    plots::fig::clipon
    plots::fig::line [list [list 0 $y0] [list 0 $y1]] #777777 1 "3 3"
    set leg {}
    foreach {v name cl} $runs {
        set r [dict get $lr $v]
        set pts {}
        foreach t [dict get $r rise] ph [dict get $r ph] { lappend pts [list [expr {($t - [dict get $r tdata])*1e9}] $ph] }
        plots::fig::line $pts $cl 1.3
        foreach p $pts { plots::fig::marker {*}$p circle $cl 1.8 }
        set ws [dict get $r window_start_ns]
        plots::fig::line [list [list $ws $y0] [list $ws $y1]] $cl 1 "6 4"
        lappend leg [list [format "%s: window mean %.3f UI" $name [dict get $r mean_phase]] $cl markerline circle]
    }
    plots::fig::clipoff
    lappend leg [list "lock window (128 cycles to t_end)" #e4e4e4 box]
    plots::fig::legend 500 [expr {[plots::fig::Y $y0] - 70}] $leg
    plots::fig::text [expr {[plots::fig::X 0] + 4}] [expr {[plots::fig::Y $y1] + 14}] "data start" start 11 #555555
    set r [dict get $lr 0.04]
    plots::fig::caption [list \
        "Clock phase = ((t - t_data) mod 2 UI)/UI, unwrapped crossing to crossing and anchored at the lock window's first" \
        [format "crossing (window from %.2f / %.2f ns to t_end = %.1f ns). Code %s from the trim search; bench lock." \
            [dict get $r window_start_ns] [dict get $lr 1.0 window_start_ns] $xend [dict get $r code]] \
        "$label."]
    plots::fig::write [file join $out lock_transient.png]

    # ---------------------------------------------------------------------------------
    # 3. phase_detune.png
    set pts [dict create]
    set allph {}; set allx {}
    foreach c $corners {
        set l {}
        set dirs [lsort [glob -nocomplain -type d -directory [file join $run detune] ${c}_detune_mhz_*]]
        set nd 0
        foreach dir $dirs {
            if {![regexp "^${c}_detune_mhz_(-?\[0-9.\]+)\$" [file tail $dir] -> dm]} continue
            if {![string is double -strict $dm]} continue
            set p [plots::readpost [file join $dir post.log] mean_phase_ui]
            # the folder's detuning against the run's own (bit rate / 2 - f_fr)
            lassign [plots::readpar $dir] ui
            set ffr [lindex [dict get [plots::readtrim [file join $dir run.log]] final] 1]
            set dd [plots::detuning $ui $ffr]
            if {abs($dd - $dm) > 0.5} { error "$dir: detuning [format %.2f $dd] MHz from lock_par.txt and run.log, folder says $dm" }
            lappend l [list $dm [dict get $p mean_phase_ui] detune]
            incr nd
        }
        if {$nd == 0} { error "no detune runs for corner $c in [file join $run detune]" }
        set dir [file join $run lock ${c}_vin_pp_0.04]
        set p [plots::readpost [file join $dir post.log] mean_phase_ui]
        lassign [plots::readpar $dir] ui
        set ffr [lindex [dict get [plots::readtrim [file join $dir run.log]] final] 1]
        lappend l [list [plots::detuning $ui $ffr] [dict get $p mean_phase_ui] lock]
        dict set pts $c $l
        foreach q $l { lappend allph [lindex $q 1]; lappend allx [lindex $q 0] }
    }
    set curves [dict create]
    if {$modelfile ne ""} {
        set curves [plots::readcurves $modelfile]
        dict for {c l} $curves { foreach q $l { lappend allx [lindex $q 0] } }
    }
    # one UI, centred on the points' circular mean (to 0.1 UI): no corner split by the wrap
    set cm [expr {round([plots::circmean1 $allph]*10)/10.0}]
    set y0 [expr {$cm - 0.5}]; set y1 [expr {$cm + 0.5}]
    set xm [expr {max(abs([tcl::mathfunc::min {*}$allx]), abs([tcl::mathfunc::max {*}$allx]))*1.1}]
    lassign [plots::nicescale [expr {-$xm}] $xm 8] x0 x1 xs_
    plots::fig::begin $W $H $M
    plots::fig::scale $x0 $x1 $y0 $y1
    plots::fig::axes [plots::ticks $x0 $x1 $xs_] [plots::ticks $y0 $y1 0.1] "detuning: bit rate / 2 - f_fr (MHz)" \
        "locked mean clock phase, modulo 1 UI (UI)" "Locked clock phase against detuning, five corners, 40 mVpp"
    plots::fig::clipon
    dict for {c l} $curves {
        # broken where the curve wraps
        set seg {}; set prev ""
        foreach q $l {
            set y [plots::wrap1 [lindex $q 1] $cm]
            if {$prev ne "" && abs($y - $prev) > 0.5} { plots::fig::line $seg [col $c] 1.5; set seg {} }
            lappend seg [list [lindex $q 0] $y]; set prev $y
        }
        plots::fig::line $seg [col $c] 1.5
    }
    foreach c $corners {
        foreach q [dict get $pts $c] {
            lassign $q x ph kind
            plots::fig::marker $x [plots::wrap1 $ph $cm] [shp $c] [col $c] 5 [expr {$kind eq "detune"}]
        }
    }
    plots::fig::clipoff
    set leg {}
    foreach c $corners { lappend leg [list $c [col $c] [expr {[dict exists $curves $c] ? "markerline" : "marker"}] [shp $c]] }
    plots::fig::legend 96 50 $leg
    plots::fig::caption [list \
        "Mean clock phase over the lock window (post.log mean_phase_ui) modulo 1 UI. Filled: bench detune (bit rate set to" \
        "2 (f_fr + detuning)); open: bench lock at the trimmed code. [expr {$modelfile eq "" ? "No model curve given." : "Lines: model ([file tail $modelfile])."}]" \
        "$label."]
    plots::fig::write [file join $out phase_detune.png]

    # ---------------------------------------------------------------------------------
    # 4. ddj.png
    set r [dict get $lr 0.04]
    set devr [dict get $r devr]; set devf [dict get $r devf]
    set alld [concat $devr $devf]
    set lo [tcl::mathfunc::min {*}$alld]; set hi [tcl::mathfunc::max {*}$alld]
    set bw [lindex [plots::nicescale $lo $hi 14] 2]
    set blo [expr {floor($lo/$bw)*$bw}]; set bhi [expr {(floor($hi/$bw) + 1)*$bw}]
    set bins [plots::histograms [list $devr $devf] $bw $blo $bhi]
    set cmax 0
    foreach b $bins { set cmax [expr {max($cmax, [lindex $b 1], [lindex $b 2])}] }
    lassign [plots::nicescale 0 [expr {$cmax*1.25}] 5] c0 c1 cs
    set xr [expr {max(abs($blo), abs($bhi))}]
    lassign [plots::nicescale [expr {-$xr}] $xr 8] x0 x1 xs_
    plots::fig::begin $W $H $M
    plots::fig::scale $x0 $x1 0 $c1
    plots::fig::axes [plots::ticks $x0 $x1 $xs_] [plots::ticks 0 $c1 $cs] "deviation from the fitted 1-UI grid (ps)" \
        "crossings per bin" "Crossings against the fitted 1-UI grid, tt, 40 mVpp, lock window"
    foreach b $bins {
        lassign $b bl nr nf
        set bm [expr {$bl + $bw/2.0}]
        if {$nr > 0} { plots::fig::box [expr {$bl + 0.04*$bw}] 0 $bm $nr #1f77b4 1.0 }
        if {$nf > 0} { plots::fig::box $bm 0 [expr {$bl + 0.96*$bw}] $nf #ff7f0e 1.0 }
    }
    plots::fig::legend 96 50 [list \
        [list [format "rising (%d): mean %+.2f ps, rms %.2f ps" [llength $devr] [plots::mean $devr] [plots::rms $devr]] #1f77b4 box] \
        [list [format "falling (%d): mean %+.2f ps, rms %.2f ps" [llength $devf] [plots::mean $devf] [plots::rms $devf]] #ff7f0e box]]
    plots::fig::caption [list \
        [format "DDJ rms %.2f ps over all %d crossings (offset-only fit to a 1-UI grid, UI %.3f ps; post.log ddj_rms_ps" \
            [dict get $r ddj_ps] [llength $alld] [expr {[dict get $r ui]*1e12}]] \
        [format "%.4f). Bins of %s ps; means are against the common grid. Bench lock, code %s." \
            [dict get [plots::readpost [file join $run lock tt_vin_pp_0.04 post.log]] ddj_rms_ps] $bw [dict get $r code]] \
        "$label."]
    plots::fig::write [file join $out ddj.png]

    puts [format "plots: fr_code.png lock_transient.png phase_detune.png ddj.png in %s (%.1f s)" $out \
        [expr {([clock milliseconds] - $t0)/1000.0}]]
}

if {[catch main msg]} { fail $msg }
