namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    # one colour and one marker shape a corner (shapes for readers without colour)
    variable colour {tt #222222 ss_cold #1f77b4 ss_hot #d62728 ff_cold #2ca02c ff_hot #ff7f0e}
    variable shape {tt circle ss_cold square ss_hot triangle ff_cold diamond ff_hot down}
}

# ---------------------------------------------------------------------------------------
# Readers

# Rows of a numeric file: ncol numbers a line, blank lines skipped; at least one row.
proc plots::numbers {path ncol} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set f [open $path r]
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != $ncol} { close $f; error "$path line $n: $ncol columns wanted: $line" }
        foreach c $cols {
            if {![string is double -strict $c]} { close $f; error "$path line $n: not a number: $c" }
        }
        lappend rows $cols
    }
    close $f
    if {[llength $rows] == 0} { error "$path: no data" }
    return $rows
}

# lock_par.txt: lines "index value" for ui, t_data, t_end -> {ui tdata tend} (s).
proc plots::readpar {dir} {
    set path [file join $dir lock_par.txt]
    set rows [numbers $path 2]
    if {[llength $rows] != 3} { error "$path: 3 values wanted (ui, t_data, t_end), [llength $rows] read" }
    lassign [lmap r $rows {lindex $r 1}] ui tdata tend
    if {!($ui > 0)} { error "$path: ui not positive: $ui" }
    if {!($tend > $tdata)} { error "$path: t_end $tend not after t_data $tdata" }
    return [list $ui $tdata $tend]
}

# post.log of benches/lockfig.tcl: lines "name = value" -> dict; the names in `want` must be
# there and be numbers.
proc plots::readpost {path {want {mean_phase_ui window_start_ns ddj_rms_ps}}} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set f [open $path r]; set text [read $f]; close $f
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set d $k $v }
    }
    foreach k $want {
        if {![dict exists $d $k]} { error "$path: no $k" }
        if {![string is double -strict [dict get $d $k]]} { error "$path: $k not a number: [dict get $d $k]" }
    }
    return $d
}

# run.log's trim search -> dict: passes {{code f_mhz} ...} (the passes that measured;
# "(reading of an earlier pass)" lines repeat a reading and are left out, and so are coarse
# readings, which only aim the search), final {code f_mhz step_mhz}. A trim line that does
# not parse is an error, and so is a log without a final line.
proc plots::readtrim {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set f [open $path r]; set text [read $f]; close $f
    set passes {}
    set final {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![string match "trim: *" $line]} continue
        if {[string match "*reading of an earlier pass*" $line]} continue
        if {[regexp {^trim: pass \d+ code \S+ f_mhz \S+ vbn_v \S+ coarse$} $line]} continue
        if {[regexp {^trim: pass (\d+) code (\S+) f_mhz (\S+)} $line -> k c fm]} {
            if {![string is integer -strict $c] || ![string is double -strict $fm]} {
                error "$path line $n: garbled trim line: $line"
            }
            lappend passes [list $c $fm]
        } elseif {[regexp {^trim: final code (\S+) f_mhz (\S+) step_mhz (\S+)} $line -> c fm st]} {
            if {![string is integer -strict $c] || ![string is double -strict $fm] || ![string is double -strict $st]} {
                error "$path line $n: garbled trim line: $line"
            }
            set final [list $c $fm $st]
        }
    }
    if {$final eq ""} { error "$path: no 'trim: final' line" }
    return [dict create passes $passes final $final]
}

# A phase model parameter file (model/params/CORNER.txt): the `fr CODE MHZ` lines -> {{code mhz} ...} sorted by code.
proc plots::readfr {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set f [open $path r]; set text [read $f]; close $f
    set fr {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*fr\s} $line]} continue
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != 3 || ![string is integer -strict [lindex $cols 1]]
            || ![string is double -strict [lindex $cols 2]]} {
            error "$path line $n: 'fr CODE MHZ' wanted: $line"
        }
        lappend fr [lrange $cols 1 2]
    }
    if {[llength $fr] < 2} { error "$path: fewer than 2 'fr' lines" }
    return [lsort -integer -index 0 $fr]
}

# Model curve file for phase_detune: lines "corner detune_mhz phase_ui" ('#' comments and
# blank lines skipped) -> dict corner -> {{detune phase} ...} sorted by detuning.
proc plots::readcurves {path} {
    variable corners
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set f [open $path r]; set text [read $f]; close $f
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != 3 || [lindex $cols 0] ni $corners
            || ![string is double -strict [lindex $cols 1]] || ![string is double -strict [lindex $cols 2]]} {
            error "$path line $n: 'corner detune_mhz phase_ui' wanted (corner one of $corners): $line"
        }
        dict lappend d [lindex $cols 0] [lrange $cols 1 2]
    }
    if {[dict size $d] == 0} { error "$path: no data" }
    dict for {c l} $d { dict set d $c [lsort -real -index 0 $l] }
    return $d
}

# ---------------------------------------------------------------------------------------
# Measurements: the same arithmetic as benches/lockfig.tcl

# Zero crossings of rows {{t v} ...}: {rise fall}, linear interpolation (as lockfig.tcl).
proc plots::crossings {rows} {
    set rise {}; set fall {}
    set tp ""; set vp ""
    foreach r $rows {
        lassign $r t v
        if {$tp ne ""} {
            if {$vp < 0 && $v >= 0} { lappend rise [expr {$tp - $vp*($t - $tp)/($v - $vp)}] }
            if {$vp > 0 && $v <= 0} { lappend fall [expr {$tp - $vp*($t - $tp)/($v - $vp)}] }
        }
        set tp $t; set vp $v
    }
    return [list $rise $fall]
}

# The lock window: the last 128 clock cycles that end at or before tend (129 rising crossings).
proc plots::window {rise tend} {
    set before {}
    foreach t $rise { if {$t <= $tend} { lappend before $t } }
    if {[llength $before] < 129} { error "[llength $before] rising crossings before t_end, 129 wanted" }
    return [lrange $before end-128 end]
}

# Clock phase (UI) of one crossing, ((t - t_data) mod 2 UI)/UI, in [0, 2).
proc plots::phase2 {t tdata ui} {
    set x [expr {fmod(($t - $tdata)/$ui, 2.0)}]
    if {$x < 0} { set x [expr {$x + 2.0}] }
    if {$x >= 2.0} { set x 0.0 }
    return $x
}

# Clock phase of every rising crossing in `rise`, unwrapped: each against the one before it
# (steps of 2 UI removed), then shifted by a whole number of 2 UI so that the crossing t0 (the
# window's first) reads its phase in [0, 2): within the window this is the definition's
# unwrapping against the window's first crossing.
proc plots::clockphase {rise tdata ui t0} {
    set ph {}
    set prev ""
    set i0 -1
    set i 0
    foreach t $rise {
        set x [phase2 $t $tdata $ui]
        if {$prev ne ""} {
            set x [expr {$x + 2.0*round(($prev - $x)/2.0)}]
        }
        lappend ph $x
        set prev $x
        if {$t == $t0} { set i0 $i }
        incr i
    }
    if {$i0 < 0} { error "the window's first crossing is not among the rising crossings" }
    set shift [expr {[phase2 $t0 $tdata $ui] - [lindex $ph $i0]}]
    return [lmap x $ph {expr {$x + $shift}}]
}

proc plots::mean {l} {
    if {[llength $l] == 0} { error "mean of no values" }
    expr {[tcl::mathop::+ {*}$l]/double([llength $l])}
}
proc plots::rms {l} {
    set m [mean $l]
    set ss 0.0
    foreach x $l { set ss [expr {$ss + ($x - $m)**2}] }
    expr {sqrt($ss/[llength $l])}
}

# Deviations (UI) of the crossings `times` from a grid of exactly 1 UI fitted in offset only:
# modulo 1 UI about their circular mean, then less their mean (the least-squares offset).
proc plots::deviations {times tdata ui} {
    if {[llength $times] == 0} { error "no crossings for the deviations" }
    set sx 0.0; set sy 0.0
    set pi [expr {acos(-1)}]
    foreach t $times {
        set x [expr {($t - $tdata)/$ui}]
        set sx [expr {$sx + cos(2*$pi*$x)}]
        set sy [expr {$sy + sin(2*$pi*$x)}]
    }
    set c [expr {atan2($sy, $sx)/(2*$pi)}]
    set dev {}
    foreach t $times {
        set x [expr {($t - $tdata)/$ui - $c}]
        lappend dev [expr {$x - round($x)}]
    }
    set m [mean $dev]
    return [lmap x $dev {expr {$x - $m}}]
}

# Everything a lock run folder gives: dict with ui tdata tend rise fall w (window) ph (clock
# phase of every rising crossing) mean_phase window_start_ns devr devf (deviations in ps of
# the window's rising and falling crossings) ddj_ps.
proc plots::lockrun {dir} {
    lassign [readpar $dir] ui tdata tend
    set rows [numbers [file join $dir lock_ck.txt] 2]
    lassign [crossings $rows] rise fall
    if {[lindex $rows end 0] < $tend} { error "$dir: the run ends at [lindex $rows end 0] s, before t_end $tend s" }
    set w [window $rise $tend]
    set t0 [lindex $w 0]; set t1 [lindex $w end]
    set ph [clockphase $rise $tdata $ui $t0]
    set i0 [lsearch -exact -real $rise $t0]
    set mphase [mean [lrange $ph $i0 [expr {$i0 + 127}]]]
    set fw {}
    foreach t $fall { if {$t >= $t0 && $t <= $t1} { lappend fw $t } }
    # DDJ: the rms deviation of every rising and falling crossing in the window
    set dev [deviations [concat $w $fw] $tdata $ui]
    set nr [llength $w]
    set devr [lmap x [lrange $dev 0 [expr {$nr - 1}]] {expr {$x*$ui*1e12}}]
    set devf [lmap x [lrange $dev $nr end] {expr {$x*$ui*1e12}}]
    return [dict create ui $ui tdata $tdata tend $tend rise $rise fall $fall w $w ph $ph \
        mean_phase $mphase window_start_ns [expr {($t0 - $tdata)*1e9}] devr $devr devf $devf \
        ddj_ps [rms [concat $devr $devf]]]
}

# The run's own figures (post.log) against this script's: they must agree to post.log's
# rounding, or the plot would not show what the datasheet's rows measured.
proc plots::crosscheck {dir r} {
    set p [readpost [file join $dir post.log]]
    foreach {k mine tol} [list mean_phase_ui [dict get $r mean_phase] 6e-4 \
                              window_start_ns [dict get $r window_start_ns] 6e-4 \
                              ddj_rms_ps [dict get $r ddj_ps] 6e-4] {
        if {abs($mine - [dict get $p $k]) > $tol} {
            error "$dir: $k computed [format %.5f $mine], post.log has [dict get $p $k]"
        }
    }
    return $p
}

# Detuning (MHz) of a lock run: bit rate / 2 - f_fr.
proc plots::detuning {ui ffr_mhz} { expr {1.0/(2.0*$ui)/1e6 - $ffr_mhz} }

# x modulo 1 into [c - 0.5, c + 0.5).
proc plots::wrap1 {x c} {
    set y [expr {$x - $c + 0.5}]
    set y [expr {$y - floor($y)}]
    expr {$y + $c - 0.5}
}
# Circular mean of values of period 1, in [0, 1).
proc plots::circmean1 {l} {
    set pi [expr {acos(-1)}]
    set sx 0.0; set sy 0.0
    foreach x $l { set sx [expr {$sx + cos(2*$pi*$x)}]; set sy [expr {$sy + sin(2*$pi*$x)}] }
    set c [expr {atan2($sy, $sx)/(2*$pi)}]
    expr {$c < 0 ? $c + 1.0 : $c}
}

# Histogram: bins of `width` on multiples of width, from the lowest value's bin to the
# highest's -> {{lo count} ...}; every value counted once (lo <= x < lo + width).
proc plots::histogram {values width} {
    if {!($width > 0)} { error "histogram: bin width not positive" }
    if {[llength $values] == 0} { return {} }
    set k0 [expr {int(floor([tcl::mathfunc::min {*}$values]/$width))}]
    set k1 [expr {int(floor([tcl::mathfunc::max {*}$values]/$width))}]
    set cnt [lrepeat [expr {$k1 - $k0 + 1}] 0]
    foreach x $values {
        set k [expr {int(floor($x/$width)) - $k0}]
        lset cnt $k [expr {[lindex $cnt $k] + 1}]
    }
    set out {}
    for {set k $k0} {$k <= $k1} {incr k} { lappend out [list [expr {$k*$width}] [lindex $cnt [expr {$k - $k0}]]] }
    return $out
}
# Histogram of several sets on common bins from lo to hi: {{lo c1 c2 ...} ...}.
proc plots::histograms {sets width lo hi} {
    set k0 [expr {int(floor($lo/$width + 1e-9))}]
    set k1 [expr {int(ceil($hi/$width - 1e-9)) - 1}]
    set out {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set row [list [expr {$k*$width}]]
        foreach s $sets {
            set c 0
            foreach x $s { if {int(floor($x/$width)) == $k} { incr c } }
            lappend row $c
        }
        lappend out $row
    }
    return $out
}

# Axis scaling: a step of 1, 2 or 5 times a power of ten giving about n intervals over
# [lo, hi], the range widened to whole steps -> {min max step}.
proc plots::nicescale {lo hi {n 5}} {
    if {$hi < $lo} { lassign [list $lo $hi] hi lo }
    if {$hi == $lo} { set lo [expr {$lo - 0.5*max(abs($lo), 1.0)}]; set hi [expr {$hi + 0.5*max(abs($hi), 1.0)}] }
    set raw [expr {($hi - $lo)/double($n)}]
    set p [expr {10.0**floor(log10($raw))}]
    foreach m {1 2 5 10} { set step [expr {$m*$p}]; if {$step >= $raw*0.999999} break }
    set mn [expr {floor($lo/$step + 1e-9)*$step}]
    set mx [expr {ceil($hi/$step - 1e-9)*$step}]
    return [lmap v [list $mn $mx $step] {format %.10g $v}]
}
# Tick values from min to max by step (rounded to the step's decimals).
proc plots::ticks {mn mx step} {
    set out {}
    set nd [decimals $step]
    set k0 [expr {int(ceil($mn/$step - 1e-9))}]
    set k1 [expr {int(floor($mx/$step + 1e-9))}]
    for {set k $k0} {$k <= $k1} {incr k} {
        # k = 0 reads "0", never "-0.0"
        lappend out [format %.${nd}f [expr {$k == 0 ? 0.0 : $k*$step}]]
    }
    return $out
}
proc plots::decimals {step} {
    set nd [expr {int(max(0, -floor(log10($step) + 1e-9)))}]
    # a step like 0.25 needs two
    if {abs(round($step*10**$nd) - $step*10**$nd) > 1e-6} { incr nd }
    return $nd
}

# ---------------------------------------------------------------------------------------
# Plotter: one plot at a time in namespace variable P; MVG commands collected in P(mvg). It writes
# ImageMagick's own vector format (MVG) and renders it with `magick`: its SVG renderer, MSVG,
# draws no polylines or dashes on this machine.

namespace eval plots::fig { variable P }

# New canvas w x h pixels, plot box inset by margins {left right top bottom}.
proc plots::fig::begin {w h margins} {
    variable P
    array unset P
    lassign $margins l r t b
    array set P [list w $w h $h bx0 $l bx1 [expr {$w - $r}] by0 $t by1 [expr {$h - $b}] mvg {}]
    emit "viewbox 0 0 $w $h"
    emit "push graphic-context" "fill white" "stroke none" "rectangle 0,0 $w,$h" "pop graphic-context"
}
proc plots::fig::emit {args} { variable P; foreach a $args { lappend P(mvg) $a } }
proc plots::fig::scale {x0 x1 y0 y1} {
    variable P
    array set P [list x0 $x0 x1 $x1 y0 $y0 y1 $y1]
}
proc plots::fig::X {x} { variable P; expr {$P(bx0) + ($x - $P(x0))*($P(bx1) - $P(bx0))/double($P(x1) - $P(x0))} }
proc plots::fig::Y {y} { variable P; expr {$P(by1) - ($y - $P(y0))*($P(by1) - $P(by0))/double($P(y1) - $P(y0))} }
proc plots::fig::pt {x y} { format "%.2f,%.2f" [X $x] [Y $y] }
proc plots::fig::quote {s} { return "'[string map [list \\ \\\\ ' \\']  $s]'" }

# Text at pixel position; anchor start, middle or end; rot in degrees.
proc plots::fig::text {px py s {anchor start} {size 12} {colour black} {rot 0}} {
    emit "push graphic-context" "font DejaVu-Sans" "font-size $size" "fill $colour" "stroke none" \
        "text-anchor $anchor"
    if {$rot != 0} {
        emit "translate [format %.2f,%.2f $px $py]" "rotate $rot" "text 0,0 [quote $s]"
    } else {
        emit "text [format %.2f,%.2f $px $py] [quote $s]"
    }
    emit "pop graphic-context"
}

# Box, grid, ticks with labels (xt, yt: tick values as strings), axis labels, title.
proc plots::fig::axes {xt yt xlabel ylabel title} {
    variable P
    emit "push graphic-context" "stroke #dddddd" "stroke-width 1" "fill none"
    foreach v $xt { set x [X $v]; emit [format "line %.2f,%.2f %.2f,%.2f" $x $P(by0) $x $P(by1)] }
    foreach v $yt { set y [Y $v]; emit [format "line %.2f,%.2f %.2f,%.2f" $P(bx0) $y $P(bx1) $y] }
    emit "pop graphic-context"
    emit "push graphic-context" "stroke black" "stroke-width 1" "fill none"
    emit "rectangle $P(bx0),$P(by0) $P(bx1),$P(by1)"
    foreach v $xt { set x [X $v]; emit [format "line %.2f,%.2f %.2f,%.2f" $x $P(by1) $x [expr {$P(by1) + 5}]] }
    foreach v $yt { set y [Y $v]; emit [format "line %.2f,%.2f %.2f,%.2f" [expr {$P(bx0) - 5}] $y $P(bx0) $y] }
    emit "pop graphic-context"
    foreach v $xt { text [X $v] [expr {$P(by1) + 19}] $v middle 12 }
    foreach v $yt { text [expr {$P(bx0) - 8}] [expr {[Y $v] + 4}] $v end 12 }
    text [expr {($P(bx0) + $P(bx1))/2.0}] [expr {$P(by1) + 40}] $xlabel middle 13
    text [expr {$P(bx0) - 58}] [expr {($P(by0) + $P(by1))/2.0}] $ylabel middle 13 black -90
    text [expr {$P(w)/2.0}] 22 $title middle 15
}
# Caption lines under the x label (pixel rows from the bottom).
proc plots::fig::caption {lines} {
    variable P
    set y [expr {$P(h) - 12 - 16*([llength $lines] - 1)}]
    foreach s $lines { text 12 $y $s start 11 #444444; set y [expr {$y + 16}] }
}

# The data coordinates' clipping: polylines and markers inside the box only.
proc plots::fig::clipon {} {
    variable P
    emit "push graphic-context" "push clip-path box" "push graphic-context" \
        "rectangle $P(bx0),$P(by0) $P(bx1),$P(by1)" "pop graphic-context" "pop clip-path" \
        "clip-path url(#box)"
}
proc plots::fig::clipoff {} { emit "pop graphic-context" }

# Polyline through data points {{x y} ...}; dash "" or e.g. "6 4".
proc plots::fig::line {pts colour {width 1.5} {dash ""}} {
    if {[llength $pts] < 2} return
    emit "push graphic-context" "fill none" "stroke $colour" "stroke-width $width"
    if {$dash ne ""} { emit "stroke-dasharray $dash" }
    emit "stroke-linejoin round"
    set s "polyline"
    foreach p $pts { append s " " [pt {*}$p] }
    emit $s "pop graphic-context"
}
# Marker at pixel position.
proc plots::fig::pmarker {px py shape colour {r 4} {filled 1}} {
    emit "push graphic-context" "stroke $colour" "stroke-width 1.2" \
        "fill [expr {$filled ? $colour : {none}}]"
    switch $shape {
        circle   { emit [format "circle %.2f,%.2f %.2f,%.2f" $px $py [expr {$px + $r}] $py] }
        square   { emit [format "rectangle %.2f,%.2f %.2f,%.2f" [expr {$px - $r*0.85}] [expr {$py - $r*0.85}] [expr {$px + $r*0.85}] [expr {$py + $r*0.85}]] }
        triangle { emit [format "polygon %.2f,%.2f %.2f,%.2f %.2f,%.2f" $px [expr {$py - $r*1.1}] [expr {$px - $r}] [expr {$py + $r*0.8}] [expr {$px + $r}] [expr {$py + $r*0.8}]] }
        down     { emit [format "polygon %.2f,%.2f %.2f,%.2f %.2f,%.2f" $px [expr {$py + $r*1.1}] [expr {$px - $r}] [expr {$py - $r*0.8}] [expr {$px + $r}] [expr {$py - $r*0.8}]] }
        diamond  { emit [format "polygon %.2f,%.2f %.2f,%.2f %.2f,%.2f %.2f,%.2f" $px [expr {$py - $r*1.2}] [expr {$px + $r}] $py $px [expr {$py + $r*1.2}] [expr {$px - $r}] $py] }
        plus     { emit [format "line %.2f,%.2f %.2f,%.2f" [expr {$px - $r}] $py [expr {$px + $r}] $py] [format "line %.2f,%.2f %.2f,%.2f" $px [expr {$py - $r}] $px [expr {$py + $r}]] }
        default  { error "unknown marker $shape" }
    }
    emit "pop graphic-context"
}
proc plots::fig::marker {x y shape colour {r 4} {filled 1}} { pmarker [X $x] [Y $y] $shape $colour $r $filled }
# Filled rectangle in data coordinates.
proc plots::fig::box {x0 y0 x1 y1 colour {opacity 1.0} {stroke none}} {
    emit "push graphic-context" "fill $colour" "fill-opacity $opacity" "stroke $stroke"
    emit [format "rectangle %.2f,%.2f %.2f,%.2f" [X [expr {min($x0,$x1)}]] [Y [expr {max($y0,$y1)}]] [X [expr {max($x0,$x1)}]] [Y [expr {min($y0,$y1)}]]]
    emit "pop graphic-context"
}
# Legend: entries {label colour kind ...}, kind: line (dash optional), marker shape, box;
# top-left pixel corner (px, py).
proc plots::fig::legend {px py entries} {
    set n [llength $entries]
    set wmax 0
    foreach e $entries { set wmax [expr {max($wmax, [string length [lindex $e 0]])}] }
    set wd [expr {34 + 6.6*$wmax}]
    emit "push graphic-context" "fill white" "fill-opacity 0.85" "stroke #999999" "stroke-width 1" \
        [format "rectangle %.1f,%.1f %.1f,%.1f" $px $py [expr {$px + $wd}] [expr {$py + 6 + 17*$n}]] "pop graphic-context"
    set y [expr {$py + 14}]
    foreach e $entries {
        lassign $e label colour kind arg
        switch $kind {
            line {
                emit "push graphic-context" "fill none" "stroke $colour" "stroke-width 2"
                if {$arg ne ""} { emit "stroke-dasharray $arg" }
                emit [format "line %.1f,%.1f %.1f,%.1f" [expr {$px + 6}] [expr {$y - 4}] [expr {$px + 26}] [expr {$y - 4}]] "pop graphic-context"
            }
            marker { pmarker [expr {$px + 16}] [expr {$y - 4}] $arg $colour 4 }
            box {
                emit "push graphic-context" "fill $colour" "stroke none" \
                    [format "rectangle %.1f,%.1f %.1f,%.1f" [expr {$px + 8}] [expr {$y - 9}] [expr {$px + 24}] [expr {$y + 1}]] "pop graphic-context"
            }
            markerline {
                emit "push graphic-context" "fill none" "stroke $colour" "stroke-width 1.5" \
                    [format "line %.1f,%.1f %.1f,%.1f" [expr {$px + 4}] [expr {$y - 4}] [expr {$px + 28}] [expr {$y - 4}]] "pop graphic-context"
                pmarker [expr {$px + 16}] [expr {$y - 4}] $arg $colour 4
            }
        }
        text [expr {$px + 32}] $y $label start 11.5
        set y [expr {$y + 17}]
    }
}

# Renders the collected MVG into png (via a scratch .mvg beside it), palette PNG to stay small.
proc plots::fig::write {png} {
    variable P
    set mvg [file rootname $png].mvg
    set f [open $mvg w]
    puts $f [join $P(mvg) \n]
    close $f
    if {[catch {exec magick mvg:$mvg -strip +dither -colors 64 -define png:compression-level=9 PNG8:$png 2>@1} msg]} {
        file delete -force $mvg
        error "magick failed on $png: $msg"
    }
    file delete -force $mvg
    return $png
}
