#!/usr/bin/env tclsh

proc fail {msg} { puts stderr "soa: $msg"; exit 1 }

# Usage: tclsh benches/soa.tcl [RUN_FOLDER]   (default: $SIGNOFF_DIR)
set dir [expr {$argc > 0 ? [lindex $argv 0] : ([info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "")}]
if {$dir eq ""} { fail "no run folder (argument or SIGNOFF_DIR)" }

# ---- netlist --------------------------------------------------------------------------
# Logical lines of a SPICE file, lower case, continuations joined, comments dropped;
# .include lines are followed (relative to the including file), .lib lines (the kit) not.
proc readdeck {path depth} {
    if {$depth > 8} { fail "$path: .include nested too deep" }
    if {![file readable $path]} { fail "missing $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim [string tolower $raw]]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s;.*$} $l {} l
        regsub {\s\$\s.*$} $l {} l
        if {[string index $l 0] eq "+"} {
            if {[llength $lines] == 0} { fail "$path line $n: continuation with nothing before it" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
            continue
        }
        lappend lines $l
    }
    # the .control section is commands, not circuit
    set out {}
    set ctl 0
    foreach l $lines {
        if {[regexp {^\.control\y} $l]} { set ctl 1; continue }
        if {[regexp {^\.endc\y} $l]} { set ctl 0; continue }
        if {$ctl} continue
        if {[regexp {^\.include\s+("?)([^"]+)\1\s*$} $l -> q inc]} {
            set p [expr {[file pathtype $inc] eq "relative" ? [file join [file dirname $path] $inc] : $inc}]
            lappend out {*}[readdeck $p [expr {$depth + 1}]]
            continue
        }
        lappend out $l
    }
    return $out
}

# An instance line: name, nets, subcircuit (the word before the first parameter).
proc xparse {l} {
    set w [regexp -all -inline {\S+} $l]
    set k [llength $w]
    for {set i 1} {$i < [llength $w]} {incr i} {
        set t [lindex $w $i]
        if {[string first = $t] >= 0 || $t eq "params:"} { set k $i; break }
    }
    if {$k < 3} { fail "instance with no nets or no subcircuit: $l" }
    return [list [lindex $w 0] [lrange $w 1 [expr {$k - 2}]] [lindex $w [expr {$k - 1}]]]
}

# run.sp and the files that it .includes, counted from the folder
set lines [readdeck [file join $dir run.sp] 0]
set top {}
set cur ""
foreach l $lines {
    if {[regexp {^\.subckt\s+(\S+)(.*)$} $l -> name rest]} {
        if {$cur ne ""} { fail "subcircuit $name inside $cur" }
        set ports {}
        foreach t [regexp -all -inline {\S+} $rest] {
            if {[string first = $t] >= 0 || $t eq "params:"} break
            lappend ports $t
        }
        set cur $name
        set sub($cur,ports) $ports
        set sub($cur,inst) {}
        continue
    }
    if {[regexp {^\.ends\y} $l]} {
        if {$cur eq ""} { fail ".ends with no .subckt" }
        set cur ""
        continue
    }
    if {[string index $l 0] ne "x"} continue
    if {$cur eq ""} { lappend top [xparse $l] } else { lappend sub($cur,inst) [xparse $l] }
}
if {$cur ne ""} { fail "subcircuit $cur has no .ends" }

# The kit's devices by their subcircuit names, with their terminals in order.
array set kind {npn13g2 npn sg13_lv_nmos lv sg13_lv_pmos lv}
set termnames(npn) {c b e}
set termnames(lv) {d g s b}

# Every npn13G2 and LV MOS with its terminal nets, flattened as ngspice names them
# (xdut.xin.c1n; ground is 0).
set devs {}
proc flatten {insts path map depth} {
    global sub kind devs termnames
    if {$depth > 20} { fail "hierarchy deeper than 20 at $path" }
    foreach x $insts {
        lassign $x name nets s
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        set fn {}
        foreach n $nets {
            if {[dict exists $map $n]} {
                lappend fn [dict get $map $n]
            } elseif {$n eq "0" || $n eq "gnd"} {
                lappend fn 0
            } else {
                lappend fn [expr {$path eq "" ? $n : "$path.$n"}]
            }
        }
        if {[info exists kind($s)]} {
            set k $kind($s)
            set nt [llength $termnames($k)]
            if {[llength $fn] < $nt} { fail "$full ($s): fewer than $nt nets" }
            lappend devs [list $k $full [lrange $fn 0 [expr {$nt - 1}]]]
        } elseif {[info exists sub($s,ports)]} {
            if {[llength $fn] != [llength $sub($s,ports)]} {
                fail "$full: [llength $fn] nets for the [llength $sub($s,ports)] ports of $s"
            }
            set m {}
            foreach p $sub($s,ports) v $fn { dict set m $p $v }
            flatten $sub($s,inst) $full $m [expr {$depth + 1}]
        }
    }
}
flatten $top "" {} 0

set npn {}; set lv {}
foreach d $devs {
    if {[lindex $d 0] eq "npn"} { lappend npn $d } else { lappend lv $d }
}
if {[llength $npn] == 0} { fail "no npn13G2 in the netlist" }
if {[llength $lv] == 0} { fail "no LV MOS in the netlist" }

# Two-level tails: emitter nets of npns whose collector is another npn's emitter net.
set emit {}
foreach d $npn { dict set emit [lindex $d 2 2] 1 }
set tails {}
foreach d $npn {
    lassign [lindex $d 2] c b e
    if {[dict exists $emit $c] && $e ne "0" && ![dict exists $tails $e]} {
        dict set tails $e [lindex $d 1]
    }
}
if {[dict size $tails] == 0} { fail "no two-level tail in the netlist" }

# ---- waveforms ------------------------------------------------------------------------
# soa.raw: ngspice's binary raw file of the transient; its first point is the operating point.
set raw [file join $dir soa.raw]
if {![file readable $raw]} { fail "missing $raw" }
set f [open $raw rb]
set nv ""; set np ""; set flags ""
set names {}
set invars 0
while {1} {
    if {[gets $f line] < 0} { close $f; fail "$raw: no Binary: section" }
    set line [string trimright $line \r]
    if {$line eq "Binary:"} break
    if {$line eq "Values:"} { close $f; fail "$raw: ASCII raw file, binary wanted" }
    if {$invars} {
        if {![regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> idx nm ty]} { close $f; fail "$raw: garbled variable line: $line" }
        if {$idx != [llength $names]} { close $f; fail "$raw: variable $idx out of order" }
        set nm [string tolower $nm]
        regexp {^v\((.*)\)$} $nm -> nm
        lappend names [list $nm $ty]
        continue
    }
    if {[regexp {^No\. Variables:\s*(\d+)} $line -> nv]} continue
    if {[regexp {^No\. Points:\s*(\d+)} $line -> np]} continue
    if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
    if {$line eq "Variables:"} { set invars 1 }
}
set data [read $f]
close $f
if {$nv eq "" || $np eq ""} { fail "$raw: no variable or point count" }
if {[string trim $flags] ne "real"} { fail "$raw: flags '$flags', real wanted" }
if {[llength $names] != $nv} { fail "$raw: [llength $names] variables listed, $nv declared" }
if {$np < 2} { fail "$raw: $np points" }
if {[string length $data] != $np*$nv*8} { fail "$raw: [string length $data] bytes of data, [expr {$np*$nv*8}] wanted" }
set col {}
set i 0
foreach v $names {
    lassign $v nm ty
    if {$i == 0 && $nm ne "time"} { fail "$raw: first variable $nm, time wanted" }
    if {$ty eq "voltage" || $i == 0} { dict set col $nm $i }
    incr i
}

set wave(0) [lrepeat $np 0.0]
proc wave {net what} {
    global wave col data np nv raw
    if {[info exists wave($net)]} { return $wave($net) }
    if {![dict exists $col $net]} { fail "$raw: no voltage of net $net ($what)" }
    set j [dict get $col $net]
    set w {}
    for {set p 0} {$p < $np} {incr p} {
        binary scan $data @[expr {($p*$nv + $j)*8}]q v
        lappend w $v
    }
    set wave($net) $w
    return $w
}
set time [wave time time]
set prev ""
foreach t $time {
    if {![string is double -strict $t] || $t != $t} { fail "$raw: time $t is not a number" }
    if {$prev ne "" && $t < $prev} { fail "$raw: time runs backwards at $t" }
    set prev $t
}

# Largest a - b over time, with its time.
proc maxdiff {a b} {
    global time
    set m -1e99; set tm ""
    foreach x $a y $b t $time {
        if {$x - $y > $m} { set m [expr {$x - $y}]; set tm $t }
    }
    if {$m != $m} { fail "not a number in the waveforms" }
    return [list $m $tm]
}

# The worst of each, over devices in netlist order (a later device wins only if worse).
set worst(vce) {-1e99}; set worst(vbc) {-1e99}; set worst(lv) {-1e99}; set worst(tail) {1e99}
# Also the worst of each in every cell instance (the device's parent), for the record.
proc better {q v dev detail t} {
    global worst cellworst
    set w [lindex $worst($q) 0]
    if {($q eq "tail" && $v < $w) || ($q ne "tail" && $v > $w)} {
        set worst($q) [list $v $dev $detail $t]
    }
    if {$q ne "tail"} {
        set cell [expr {[string first . $dev] < 0 ? "(top)" : [string range $dev 0 [expr {[string last . $dev] - 1}]]}]
        if {![info exists cellworst($cell,$q)] || $v > [lindex $cellworst($cell,$q) 0]} {
            set cellworst($cell,$q) [list $v [string range $dev [expr {[string last . $dev] + 1}] end]]
        }
    }
}
foreach d $npn {
    lassign $d k name nets
    lassign $nets c b e
    set wc [wave $c "collector of $name"]; set wb [wave $b "base of $name"]; set we [wave $e "emitter of $name"]
    lassign [maxdiff $wc $we] v t
    better vce $v $name "c $c, e $e" $t
    lassign [maxdiff $wb $wc] v t
    better vbc $v $name "b $b, c $c" $t
}
foreach d $lv {
    lassign $d k name nets
    set tn $termnames(lv)
    for {set i 0} {$i < 4} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set ni [lindex $nets $i]; set nj [lindex $nets $j]
            if {$ni eq $nj} continue
            set wi [wave $ni "[lindex $tn $i] of $name"]; set wj [wave $nj "[lindex $tn $j] of $name"]
            foreach {a b x y} [list $wi $wj $i $j $wj $wi $j $i] {
                lassign [maxdiff $a $b] v t
                better lv $v $name "[lindex $tn $x] [lindex $nets $x] - [lindex $tn $y] [lindex $nets $y]" $t
            }
        }
    }
}
set taillines {}
dict for {net dev} $tails {
    set w [wave $net "tail under $dev"]
    set m 1e99; set tm ""
    foreach x $w t $time { if {$x < $m} { set m $x; set tm $t } }
    better tail $m $net "under $dev" $tm
    lappend taillines [format "soa: tail of %s (under %s): least %.4f V, operating point %.4f V" $net $dev $m [lindex $w 0]]
}

foreach {q fig what} {vce vce_max_v "V(c) - V(e), npn13G2" vbc vbc_max_v "V(b) - V(c), npn13G2"
                      lv lv_max_v "terminal difference, LV MOS" tail tail_min_v "two-level tail voltage"} {
    lassign $worst($q) v dev detail t
    if {$dev eq ""} { fail "no figure for $fig" }
    puts [format "%s = %.6f" $fig $v]
    puts [format "soa: %s %.4f V at %s (%s), time %.4f ns: %s" $q $v $dev $detail [expr {$t*1e9}] $what]
}
foreach l $taillines { puts $l }
foreach cell [lsort -unique [lmap k [array names cellworst] {lindex [split $k ,] 0}]] {
    set parts {}
    foreach q {vce vbc lv} {
        if {[info exists cellworst($cell,$q)]} {
            lappend parts [format "%s %.4f V (%s)" $q {*}$cellworst($cell,$q)]
        }
    }
    puts "soa: in $cell: [join $parts {, }]"
}
puts "soa: [llength $npn] npn13G2, [llength $lv] LV MOS, [dict size $tails] two-level tails, $np time points to [format %.3f [expr {[lindex $time end]*1e9}]] ns"
