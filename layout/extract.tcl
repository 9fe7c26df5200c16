#!/usr/bin/env tclsh

proc fail {msg} { puts stderr "extract: $msg"; exit 1 }

# A SPICE number with an optional scale suffix, or "" if it is not one.
proc num {s} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $s -> m sfx]} {
        return ""
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$m * [dict get $scale [string tolower $sfx]]}]
}

# A number in the suffix form that Magic writes (1.9p, 10.38u), six significant digits.
proc fmt {x} {
    if {$x == 0} { return 0 }
    foreach {e sfx} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m} {
        if {abs($x) / $e < 999.9995} { return "[format %.6g [expr {$x / $e}]]$sfx" }
    }
    return [format %.6g $x]
}

set MOS {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set HBT {npn13g2 npn13g2l npn13g2v}
set PASS {cap_cmim cap_rfcmim rppd rsil rhigh}
set AREAS {ad pd as ps}

if {$argc != 2} { fail "usage: tclsh layout/extract.tcl IN.spice OUT.spice" }
lassign $argv in out
if {![file readable $in]} { fail "no input netlist $in (run `signoff extract signoff/CELL.toml CELL` first)" }
set fh [open $in]; set text [read $fh]; close $fh

# Continuation lines joined to the card they continue.
set cards {}
set lineno 0
foreach line [split $text \n] {
    incr lineno
    if {[regexp {^\+(.*)$} $line -> rest]} {
        if {![llength $cards]} { fail "$in:$lineno: continuation line with no card before it" }
        lset cards end 1 "[lindex $cards end 1] $rest"
    } else {
        lappend cards [list $lineno $line]
    }
}

# One MOS finger: returns a dict, or fails on a line it cannot read.
proc mos_finger {where toks p model} {
    global AREAS
    set nodes [lrange $toks 1 [expr {$p - 2}]]
    if {[llength $nodes] != 4} { fail "$where: $model needs 4 nodes (d g s b), has [llength $nodes]" }
    set par [dict create]
    set others {}
    foreach kv [lrange $toks $p end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $kv -> k v]} { fail "$where: cannot read parameter '$kv'" }
        set k [string tolower $k]
        if {$k in {w l ng ad pd as ps}} {
            set x [num $v]
            if {$x eq "" || $x < 0} { fail "$where: $k=$v is not a size" }
            dict set par $k $x
        } else {
            lappend others "$k=$v"
        }
    }
    foreach k {w l} { if {![dict exists $par $k] || [dict get $par $k] <= 0} { fail "$where: $model has no $k" } }
    if {![dict exists $par ng]} { dict set par ng 1 }
    set ng [dict get $par ng]
    if {$ng < 1 || $ng != int($ng)} { fail "$where: ng=$ng is not a finger count" }
    set given [llength [lmap k $AREAS { if {[dict exists $par $k]} { set k } else continue }]]
    if {$given != 0 && $given != 4} { fail "$where: gives $given of ad, pd, as, ps: the kit needs all or none" }
    lassign $nodes d g s b
    return [dict create name [lindex $toks 0] d $d g $g s $s b $b model $model par $par \
                others $others areas [expr {$given == 4}] ng [expr {int($ng)}]]
}

# The merged instance of a group of fingers (the first finger's name and orientation).
# A merged instance of N fingers is written as w = N x w_finger with ng = N (m stays 1):
#  - the kit's MOS draws delvto and factuo with a spread over sqrt(m*l*w), which is then
#    that of the N fingers together, as with m = N;
#  - the kit passes as, ad, ps and pd to PSP as the totals of the ng fingers ("no adjustment
#    for ng"), whereas m multiplies them: with ng each node gets the plain sum of its
#    fingers' areas and perimeters, and PSP sees the finger width w/ng as drawn;
#  - it is the schematic's own form (w = total, ng = fingers).
proc merged_card {fingers} {
    set f0 [lindex $fingers 0]
    set D [dict get $f0 d]; set S [dict get $f0 s]
    set w 0.0; set ng 0
    set acc [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
    foreach f $fingers {
        set par [dict get $f par]
        set w [expr {$w + [dict get $par w]}]
        incr ng [dict get $f ng]
        if {![dict get $f areas]} continue
        # A finger drawn with D and S swapped puts its drain area on the merged source.
        if {[dict get $f d] eq $D} {
            foreach k {ad pd as ps} { dict set acc $k [expr {[dict get $acc $k] + [dict get $par $k]}] }
        } else {
            foreach {k j} {ad as pd ps as ad ps pd} { dict set acc $k [expr {[dict get $acc $k] + [dict get $par $j]}] }
        }
    }
    set card "[dict get $f0 name] $D [dict get $f0 g] $S [dict get $f0 b] [dict get $f0 model]"
    if {[dict get $f0 areas]} {
        foreach k {ad pd as ps} { append card " $k=[fmt [dict get $acc $k]]" }
    }
    append card " w=[fmt $w] l=[fmt [dict get $f0 par l]] ng=$ng"
    foreach kv [dict get $f0 others] { append card " $kv" }
    return $card
}

# Walk the cards: MOS fingers are grouped within each subcircuit and written at the place
# of each group's first finger.
# Fingers merge when they have the same model, gate, bulk, l, width per finger and other
# parameters, and the same drain/source pair in either orientation.
# Left alone: every npn13G2 stays its own instance (the kit draws HBT mismatch once an
# instance, whatever Nx or m); MIMs, resistors and wiring capacitors pass through unchanged.
# Left out: shorted dummies, MOS and npn13G2 with every terminal on one node, which carry
# no current and no charge.
set SLOT "\0slot"
set outcards {}
set groups [dict create]
set order {}
set nsub 0; set nends 0
set count [dict create mos_in 0 mos_out 0 hbt 0 dummy 0]
proc flush {} {
    global groups order outcards count
    foreach key $order {
        set fs [dict get $groups $key]
        if {[llength $fs] == 1} {
            set slot [dict get [lindex $fs 0] slot]
            lset outcards $slot [dict get [lindex $fs 0] line]
        } else {
            lset outcards [dict get [lindex $fs 0] slot] [merged_card $fs]
        }
        dict incr count mos_out
    }
    set groups [dict create]
    set order {}
}
foreach c $cards {
    lassign $c lineno line
    set where "$in:$lineno"
    set t [string trim $line]
    if {$t eq "" || [string index $t 0] eq "*"} { lappend outcards $line; continue }
    set toks [regexp -all -inline {\S+} $t]
    set head [string tolower [lindex $toks 0]]
    if {[string index $head 0] eq "."} {
        if {$head eq ".subckt"} {
            if {[llength $toks] < 2} { fail "$where: .subckt with no name" }
            incr nsub; flush
        } elseif {$head eq ".ends"} {
            incr nends; flush
        }
        lappend outcards $line; continue
    }
    switch -- [string index $head 0] {
        c - r {
            if {[llength $toks] < 4 || [num [lindex $toks 3]] eq ""} { fail "$where: cannot read '$t'" }
            lappend outcards $line; continue
        }
        x {}
        default { fail "$where: cannot read device line '$t'" }
    }
    # A subcircuit instance: nodes up to the model, then key=value parameters.
    set p [lsearch -regexp $toks {=}]
    if {$p < 0} { set p [llength $toks] }
    if {$p < 3} { fail "$where: cannot read device line '$t'" }
    set model [string tolower [lindex $toks [expr {$p - 1}]]]
    set nodes [lrange $toks 1 [expr {$p - 2}]]
    if {$model in $MOS} {
        set f [mos_finger $where $toks $p $model]
        dict incr count mos_in
        if {[llength [lsort -unique [lmap k {d g s b} { dict get $f $k }]]] == 1} { dict incr count dummy; continue }
        set par [dict get $f par]
        set key [list $model [dict get $f g] [dict get $f b] [lsort [list [dict get $f d] [dict get $f s]]] \
                     [format %.6g [dict get $par l]] [format %.6g [expr {[dict get $par w] / [dict get $f ng]}]] \
                     [dict get $f areas] [dict get $f others]]
        dict set f slot [llength $outcards]
        dict set f line $line
        lappend outcards $::SLOT
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key $f
    } elseif {$model in $HBT} {
        if {[llength $nodes] != 4} { fail "$where: $model needs 4 nodes (c b e bn), has [llength $nodes]" }
        if {[llength [lsort -unique $nodes]] == 1} { dict incr count dummy; continue }
        dict incr count hbt
        lappend outcards $line
    } elseif {$model in $PASS} {
        lappend outcards $line
    } else {
        fail "$where: unknown device model '[lindex $toks [expr {$p - 1}]]' in '$t'"
    }
}
flush

if {$nsub == 0 || $nends == 0} { fail "$in: the output would have no .subckt or no .ends" }
if {$nsub != $nends} { fail "$in: $nsub .subckt against $nends .ends" }

# Written beside the target and moved in place, so a failure leaves no partial netlist.
file mkdir [file dirname $out]
set tmp $out.tmp
set fh [open $tmp w]
puts $fh "* [file tail $in] with MOS gate fingers merged (layout/extract.tcl)"
foreach l $outcards { if {$l ne $SLOT} { puts $fh $l } }
close $fh
file rename -force $tmp $out
puts "extract: $out: [dict get $count mos_in] MOS fingers -> [dict get $count mos_out] instances,\
 [dict get $count hbt] npn13G2, [dict get $count dummy] shorted dummies left out"
