#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set soa [expr {[info exists ::env(SOA)] ? $::env(SOA) : [file join $here .. benches soa.tcl]}]
# Usage: tclsh tests/soa_test.tcl [BUILD_DIR]   (default build/tests/soa)
set out [expr {$argc > 0 ? [lindex $argv 0] : [file join $here .. build tests soa]}]
file mkdir $out
set npass 0
set nfail 0

proc check {name ok detail} {
    global npass nfail
    if {$ok} { incr npass; puts "pass: $name" } else { incr nfail; puts "FAIL: $name ($detail)" }
}

# Netlist: run.sp as the sign-off writes it (cells in cells.spice, levels above inline).
proc writenet {dir {ends 1}} {
    set f [open [file join $dir cells.spice] w]
    puts $f "* gate: upper pair xq1 xq2 over the lower device xq3, whose emitter is the tail"
    puts $f ".subckt gate VCC VSS"
    puts $f "XQ1 c1 b1 e1 VSS npn13G2 Nx=1"
    puts $f "XQ2 c2 b2 e1 VSS npn13G2"
    puts $f "+ Nx=1"
    puts $f "XQ3 e1 bl tail VSS npn13G2 Nx=1"
    puts $f "XMT tail vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1"
    puts $f "XR1 VCC c1 VSS rppd w=1u l=1u m=1 b=0"
    puts $f "XMH c2 vbn VSS VSS sg13_hv_nmos w=1u l=1u"
    if {$ends} { puts $f ".ends" }
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* run at tt"
    puts $f ".lib /nowhere/cornerMOSlv.lib mos_tt"
    puts $f ".include cells.spice"
    puts $f ".subckt mid VCC VSS"
    puts $f "Xg1 VCC VSS gate"
    puts $f "Xg2 VCC VSS gate"
    puts $f "* a follower: its emitter is no two-level tail"
    puts $f "XQS VCC bf low VSS npn13G2 Nx=1"
    puts $f "XMP pd pg ps pb sg13_lv_pmos w=1u l=0.13u ; comment"
    puts $f ".ends mid"
    puts $f "Xdut vcc 0 mid"
    puts $f "VCC vcc 0 2.5"
    puts $f ".control"
    puts $f "XNOT a b c d npn13G2"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

# Voltages at t = 0, 1 ns, 2 ns. g1 and g2 are the two gates; `swap` exchanges their values.
proc volts {swap} {
    set a {
        c1 {2.3 2.3 2.3}   c2 {2.2 2.25 2.2} b1 {2.0 2.0 2.0}  b2 {2.0 2.0 2.0}
        e1 {0.6 0.6 0.6}   bl {0.85 0.85 0.85} tail {0.40 0.35 0.40} vbn {0.5 0.5 0.5}
    }
    set b {
        c1 {2.3 2.3 2.3}   c2 {2.2 2.2 2.2}  b1 {2.0 2.65 2.0} b2 {2.0 2.0 2.0}
        e1 {0.8 0.8 0.8}   bl {0.85 0.85 0.85} tail {0.45 0.31 0.45} vbn {0.5 0.5 0.5}
    }
    if {$swap} { lassign [list $b $a] a b }
    set v [dict create vcc {2.5 2.5 2.5} xdut.bf {2.62 2.62 2.62} xdut.low {1.0 1.0 1.0} \
        xdut.pd {0.1 0.1 0.1} xdut.pg {1.0 1.0 1.0} xdut.ps {1.2 1.2 1.2} xdut.pb {1.5 1.5 1.5}]
    foreach {n w} $a { dict set v xdut.xg1.$n $w }
    foreach {n w} $b { dict set v xdut.xg2.$n $w }
    return $v
}

# ngspice's binary raw format: header, then each point's variables as little-endian doubles.
proc writeraw {dir volts {drop ""} {cut 0}} {
    set names [list time]
    dict for {n w} $volts { if {$n ne $drop} { lappend names $n } }
    set f [open [file join $dir soa.raw] wb]
    puts $f "Title: soa test"
    puts $f "Date: today"
    puts $f "Plotname: Transient Analysis"
    puts $f "Flags: real"
    puts $f "No. Variables: [llength $names]"
    puts $f "No. Points: 3"
    puts $f "Variables:"
    puts $f "\t0\ttime\ttime"
    set i 1
    foreach n [lrange $names 1 end] { puts $f "\t$i\tv($n)\tvoltage"; incr i }
    puts $f "Binary:"
    set bytes ""
    foreach p {0 1 2} {
        append bytes [binary format q [expr {$p*1e-9}]]
        foreach n [lrange $names 1 end] { append bytes [binary format q [lindex [dict get $volts $n] $p]] }
    }
    if {$cut} { set bytes [string range $bytes 0 end-8] }
    puts -nonewline $f $bytes
    close $f
}

proc run {dir} {
    global soa
    set code [catch {exec tclsh $soa $dir 2>@1} res]
    set figs [dict create status [expr {$code ? 1 : 0}] text $res]
    foreach line [split $res \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
        if {[regexp {^soa: (vce|vbc|lv|tail) \S+ V at (\S+) .*time (\S+) ns} $line -> q d t]} {
            dict set figs at_$q $d
            dict set figs t_$q $t
        }
    }
    return $figs
}
proc near {x k v} { expr {[dict exists $x $k] && abs([dict get $x $k] - $v) <= 1e-6} }
proc is {x k v} { expr {[dict exists $x $k] && [dict get $x $k] eq $v} }
proc case {name} { global out; set d [file join $out $name]; file delete -force $d; file mkdir $d; return $d }
proc nofig {x} { expr {[dict get $x status] == 1 && ![dict exists $x vce_max_v] && ![dict exists $x vbc_max_v] && ![dict exists $x lv_max_v] && ![dict exists $x tail_min_v]} }

# 1. The worst in the first gate (Vce 1.7 V at xg1.xq1) and in the second (base-collector
#    forward bias 0.35 V, at 1 ns only, at xg2.xq1; tail 0.31 V at 1 ns under xg2.xq3);
#    the LV pmos's worst pair is b - d = 1.4 V (b above d); the follower's emitter (1.0 V)
#    is no tail, and the hv nmos and the resistor are not counted.
set d [case base]
writenet $d
writeraw $d [volts 0]
set x [run $d]
check "base: exit 0" [expr {[dict get $x status] == 0}] [dict get $x text]
check "base: vce_max_v 1.7 at xdut.xg1.xq1" [expr {[near $x vce_max_v 1.7] && [is $x at_vce xdut.xg1.xq1]}] $x
check "base: vbc_max_v 0.35 at xdut.xg2.xq1, 1 ns" [expr {[near $x vbc_max_v 0.35] && [is $x at_vbc xdut.xg2.xq1] && [near $x t_vbc 1.0]}] $x
check "base: lv_max_v 1.4 at xdut.xmp" [expr {[near $x lv_max_v 1.4] && [is $x at_lv xdut.xmp]}] $x
check "base: tail_min_v 0.31 at xdut.xg2.tail, 1 ns" [expr {[near $x tail_min_v 0.31] && [is $x at_tail xdut.xg2.tail] && [near $x t_tail 1.0]}] $x
check "base: counts 7 npn13G2, 3 LV MOS, 2 tails" [string match "*7 npn13G2, 3 LV MOS, 2 two-level tails, 3 time points*" [dict get $x text]] [dict get $x text]

# 2. The two gates' voltages exchanged: each worst moves to the other instance.
set d [case swapped]
writenet $d
writeraw $d [volts 1]
set x [run $d]
check "swapped: vce_max_v 1.7 at xdut.xg2.xq1" [expr {[near $x vce_max_v 1.7] && [is $x at_vce xdut.xg2.xq1]}] $x
check "swapped: vbc_max_v 0.35 at xdut.xg1.xq1" [expr {[near $x vbc_max_v 0.35] && [is $x at_vbc xdut.xg1.xq1]}] $x
check "swapped: tail_min_v 0.31 at xdut.xg1.tail" [expr {[near $x tail_min_v 0.31] && [is $x at_tail xdut.xg1.tail]}] $x
check "swapped: lv_max_v 1.4 at xdut.xmp" [expr {[near $x lv_max_v 1.4] && [is $x at_lv xdut.xmp]}] $x

# 3. Missing or garbled inputs: exit 1 and no figure.
set d [case noraw]
writenet $d
check "no raw file fails" [nofig [run $d]] ""
set d [case short]
writenet $d
writeraw $d [volts 0] "" 1
check "truncated raw file fails" [nofig [run $d]] ""
set d [case nonet]
writenet $d
writeraw $d [volts 0] xdut.xg2.tail
check "raw file without a terminal's net fails" [nofig [run $d]] ""
set d [case noends]
writenet $d 0
writeraw $d [volts 0]
check "subcircuit without .ends fails" [nofig [run $d]] ""
set d [case nonetlist]
writeraw $d [volts 0]
check "no run.sp fails" [nofig [run $d]] ""
set d [case ascii]
writenet $d
writeraw $d [volts 0]
set f [open [file join $d soa.raw] rb]; set t [read $f]; close $f
set f [open [file join $d soa.raw] wb]; puts -nonewline $f [string map {Binary: Values:} $t]; close $f
check "ASCII raw file fails" [nofig [run $d]] ""
set d [case nodevices]
set f [open [file join $d run.sp] w]; puts $f "* empty"; puts $f "R1 a 0 1k"; puts $f ".end"; close $f
writeraw $d [volts 0]
check "netlist with no npn13G2 fails" [nofig [run $d]] ""

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
