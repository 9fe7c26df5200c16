#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set extract [expr {[info exists ::env(EXTRACT)] ? $::env(EXTRACT) : [file join $here .. layout extract.tcl]}]
set cases [file join $here cases extract]
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. build tests extract]}]
file mkdir $out
set npass 0
set nfail 0

proc check {name ok detail} {
    global npass nfail
    if {$ok} { incr npass; puts "pass: $name" } else { incr nfail; puts "FAIL: $name ($detail)" }
}

# Runs the script on IN, writing OUT; returns {status text}.
proc run {in outfile} {
    global extract
    file delete -force $outfile
    set code [catch {exec tclsh $extract $in $outfile 2>@1} res]
    return [list [expr {$code ? 1 : 0}] $res]
}

proc num {s} {
    regexp -nocase {^([-+0-9.e]+)(meg|[fpnumk])?$} $s -> m sfx
    return [expr {$m * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $sfx]]}]
}
# The output's cards by instance name: {nodes model params line}.
proc cards {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set d [dict create]
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {![llength $t] || [string match {[*.]*} [lindex $t 0]]} continue
        set p [lsearch -regexp $t =]
        if {$p < 0} { set p [llength $t] }
        set par [dict create]
        foreach kv [lrange $t $p end] { lassign [split $kv =] k v; dict set par $k $v }
        dict set d [lindex $t 0] [list [lrange $t 1 [expr {$p - 2}]] [lindex $t [expr {$p - 1}]] $par $l]
    }
    return $d
}
proc near {a b} { expr {abs($a - $b) <= 1e-6 * abs($b)} }
proc inlines {file} { set fh [open $file]; set l [split [read $fh] \n]; close $fh; return $l }

# 1. Fingers, pairs that must not merge, npn13G2 units, dummies, pass-through.
set in [file join $cases fingers.spice]
set o [file join $out fingers.spice]
lassign [run $in $o] st msg
check "fingers: runs" [expr {$st == 0 && [file exists $o]}] $msg
set c [cards $o]
set src [inlines $in]
set got [inlines $o]
check "fingers: .subckt line and ports unchanged" [expr {[lsearch -exact $got [lsearch -inline -glob $src .subckt*]] >= 0}] $got
check "fingers: .ends kept" [expr {[lsearch -exact $got ".ends fingers"] >= 0}] $got

# Three fingers, D/S alternating: one instance named after the first, in its orientation,
# each finger's drain area on its own drain node (a swap gives ad 17p, as 23p).
set ok 0; set det [expr {[dict exists $c X1] ? [lindex [dict get $c X1] 3] : "no X1"}]
if {[dict exists $c X1]} {
    lassign [dict get $c X1] nodes model par
    set want {ad 19e-12 pd 22e-6 as 21e-12 ps 24e-6 w 30e-6 l 1e-6 ng 3}
    set ok [expr {$nodes eq {D1 G S VSS} && $model eq "sg13_lv_nmos"}]
    foreach {k v} $want { if {![dict exists $par $k] || ![near [num [dict get $par $k]] $v]} { set ok 0 } }
    if {![dict exists $par pre_layout] || [dict get $par pre_layout] ne "0"} { set ok 0 }
    if {[dict exists $par m] && [dict get $par m] != 1} { set ok 0 }
}
check "fingers: X1-X3 become X1, w=30u ng=3, ad 19p pd 22u on D1, as 21p ps 24u on S" $ok $det
check "fingers: X2 and X3 gone" [expr {![dict exists $c X2] && ![dict exists $c X3]}] [dict keys $c]

# Same gate, other drain; other finger width; other length: each stays as written.
foreach {x why} {X4 "same gate, other drain" X5 "other finger width" X6 "other length"} {
    set line [lsearch -inline -glob $src "$x *"]
    check "fingers: $x ($why) unchanged" [expr {[dict exists $c $x] && [lindex [dict get $c $x] 3] eq $line}] \
        [expr {[dict exists $c $x] ? [lindex [dict get $c $x] 3] : "no $x"}]
}

# Fingers with no areas: merged, and still no areas (the kit computes all four from w and ng).
set ok 0; set det [expr {[dict exists $c X7] ? [lindex [dict get $c X7] 3] : "no X7"}]
if {[dict exists $c X7] && ![dict exists $c X8]} {
    lassign [dict get $c X7] nodes model par
    set ok [expr {$nodes eq {D3 P VDD VDD} && $model eq "sg13_hv_pmos" && [near [num [dict get $par w]] 8e-6]
                  && [dict get $par ng] == 2 && [near [num [dict get $par l]] 0.5e-6]}]
    foreach k {ad as pd ps} { if {[dict exists $par $k]} { set ok 0 } }
}
check "fingers: X7-X8 (no areas) become X7, w=8u ng=2, no ad/as/pd/ps" $ok $det

# npn13G2 in parallel: two instances, as written.
set ok 1
foreach x {XQ1 XQ2} {
    if {![dict exists $c $x] || [lindex [dict get $c $x] 3] ne [lsearch -inline -glob $src "$x *"]} { set ok 0 }
}
check "fingers: two npn13G2 in parallel stay two" $ok [dict keys $c]
check "fingers: shorted dummies X9 (MOS), X10 (npn13G2) left out" [expr {![dict exists $c X9] && ![dict exists $c X10]}] [dict keys $c]
set ok 1
foreach x {X11 X12 Cw0 Cw1 Rfloat0} {
    if {![dict exists $c $x] || [lindex [dict get $c $x] 3] ne [lsearch -inline -glob $src "$x *"]} { set ok 0 }
}
check "fingers: MIM, resistor, wiring capacitors, Rfloat unchanged" $ok [dict keys $c]
set nmos 0
dict for {k v} $c { if {[string match sg13_* [lindex $v 1]]} { incr nmos } }
check "fingers: 5 MOS instances out of 10 fingers" [expr {$nmos == 5}] $nmos

# 2. Inputs that must fail: non-zero exit, a message, and no output written.
foreach {name in} [list \
        "missing input" [file join $cases nonesuch.spice] \
        "garbled width (w=1Ou)" [file join $cases garbled.spice] \
        "no .ends" [file join $cases noends.spice] \
        "ad and as without pd and ps" [file join $cases someareas.spice] \
        "unknown device model" [file join $cases unknown.spice]] {
    set o [file join $out fail.spice]
    lassign [run $in $o] st msg
    check "fails: $name" [expr {$st != 0 && [string match "extract: *" $msg] && ![file exists $o]}] "status $st, '$msg'"
}
set code [catch {exec tclsh $extract [file join $cases fingers.spice] 2>@1} msg]
check "fails: one argument only" [expr {$code != 0 && [string match "extract: usage*" $msg]}] $msg

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
