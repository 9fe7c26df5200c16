#!/usr/bin/env tclsh

# ---- measurement and search (tests/lockrange_test.tcl) ---------------------------------------
# Every proc raises a Tcl error on a missing or garbled input; none returns a default.

# "name = number" lines of a log as a dict; a value that is not a finite number fails.
proc parse_figures {text} {
    set res [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+) = (\S+)\s*$} $text] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]
            || [string match -nocase *inf* $v]} {
            error "$k = $v is not a number"
        }
        dict set res $k $v
    }
    return $res
}

# The values of keys from a figure dict, in order; a missing one fails.
proc need {res what keys} {
    set l {}
    foreach k $keys {
        if {![dict exists $res $k]} { error "$what: no value for $k" }
        lappend l [dict get $res $k]
    }
    return $l
}

# An ngspice log that reports a failure fails.
proc log_check {text} {
    foreach line [split $text \n] {
        foreach pat {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)timestep too small}
                     {(?i)no convergence} {(?i)measure.*failed} {(?i): no such vector}} {
            if {[regexp $pat $line]} { error "\"[string trim $line]\" in the log" }
        }
    }
}

# Lock verdict from lockfig's output: 1 when period error <= 0.1 % and drift < 0.05 UI.
proc lock_verdict {text} {
    lassign [need [parse_figures $text] lockfig {period_err_pct phase_drift_ui}] perr drift
    if {$perr < 0 || $drift < 0} { error "lockfig: negative figure ($perr, $drift)" }
    return [expr {$perr <= 0.1 && $drift < 0.05}]
}

# The lock figures of a run folder (lock_ck.txt, lock_par.txt) by benches/lockfig.tcl: the
# dict of its figures with locked (0/1). A missing or garbled file fails (lockfig exits 1).
proc lock_figures {root dir} {
    if {[catch {exec tclsh [file join $root benches lockfig.tcl] $dir 2>@1} out]} {
        error "lockfig on $dir: $out"
    }
    set d [parse_figures $out]
    dict set d locked [lock_verdict $out]
    return $d
}

# bisect, edge_search, range_figures: benches/model_params/modelrun.tcl (shared with bench
# model's temperature stretch)
source [file join [file dirname [file normalize [info script]]] model_params modelrun.tcl]

# The code whose frequency, linear between the table's codes (fr_interp), lies nearest target.
proc nearest_code {fr target} {
    set cs -1
    set best 1e99
    for {set c 0} {$c < 128} {incr c} {
        set e [expr {abs([fr_interp $fr $c] - $target)}]
        if {$e < $best} { set best $e; set cs $c }
    }
    return [list $cs $best]
}

# ---- deck builders (as bench model_params) -----------------------------------------------------

# tails, tff_copy, fixedbias: benches/model_params/params.tcl (shared with bench model_params)
source [file join [file dirname [file normalize [info script]]] model_params params.tcl]

# The front end as the macro wires it (its wire capacitors too), from the PRBS7 source at
# 40 mVpp, the EX-OR driving tff copy f at code cs; INJEN from the source VINJ.
proc front_deck {prbs ui tdata cs} {
    set s ".include $prbs\n"
    append s "Xsrc dinp dinn prbs7_src ui=$ui tdata=$tdata vin_pp=0.04 vcc={vdd}\n"
    append s "Xin vcc 0 dinp dinn dp dn vbn vbh inbuf\n"
    append s "Xdel vcc 0 dp dn ddp ddn vbn vbh delay\n"
    append s "Xxf vcc vddd 0 ddp ddn dp dn epf enf injen vbn vbh xor\n"
    append s "CwDP dp 0 10f\nCwDN dn 0 10f\nCwDDP ddp 0 8f\nCwDDN ddn 0 8f\nCwEP epf 0 8f\nCwEN enf 0 8f\n"
    append s [tff_copy f $cs epf enf]
    return $s
}

# N clock cycles of copy TAG from td: frequency in MHz as variable f$tag.
proc freq_meas {tag td n} {
    return "let dk$tag = v(ckp$tag) - v(ckn$tag)\nmeas tran a$tag when dk$tag=0 rise=1 td=$td\nmeas tran b$tag when dk$tag=0 rise=[expr {$n + 1}] td=$td\nlet f$tag = $n/(b$tag - a$tag)/1e6\n"
}

proc fmt {x} { return [format %.6g $x] }

# ---- the bench ---------------------------------------------------------------------------------
if {[info script] ne $::argv0} return

proc fail {msg} {
    puts stderr "lockrange: $msg"
    exit 1
}

set root [pwd]
# fr_interp
source [file join $root benches model_params params.tcl]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set (run it from signoff)" }
}
set work $env(SIGNOFF_DIR)
file mkdir $work
foreach tool {ngspice /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
set prbs [file join $root tests cases prbs7.spice]
if {![file readable $prbs]} { fail "missing $prbs" }
if {![file readable [file join $root benches lockfig.tcl]]} { fail "missing benches/lockfig.tcl" }
if {![file readable $env(SIGNOFF_NETLIST)]} { fail "missing $env(SIGNOFF_NETLIST)" }
set fh [open $env(SIGNOFF_NETLIST)]; set nltext [read $fh]; close $fh
set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
# a leaf that the sign-off's netlist does not hold comes from the schematic netlists
foreach c {tff xor bias inbuf delay} {
    if {![regexp -nocase -line "^\\.subckt\\s+$c\\s" $nltext]} {
        if {$c eq "tff"} { fail "the netlist holds no tff (bench entry: cell = \"tff\")" }
        set f [file join $root build netlist $c.spice]
        if {![file readable $f]} { fail "missing $f (make netlist)" }
        lappend includes $f
    }
}

# ---- settings --------------------------------------------------------------------------------
set codes {0 32 64 96 127}
set target 4899.5       ;# MHz, the clock at 9.799 Gb/s
set tdata 5e-9          ;# data start, after 5 ns of logic 0
set tend [expr {$tdata + 40e-9}]   ;# the window's end
set tstop 45.2e-9
set tsave 13e-9         ;# the clock is kept from here (the window starts after 16 ns)
set inner 40.0          ;# MHz, detunings known or checked locked, and unlocked
set outer 400.0
set steps 7             ;# (outer - inner) / 2^steps = 2.8 MHz
set core_s 0.0

# Writes NAME.sp in DIR, runs it in batch (one thread), returns its "name = number" lines as a
# dict. An ngspice error or a non-numeric value fails the bench.
proc run_deck {name dir body} {
    global includes core_s
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh "lockrange $name"
    foreach f $includes { puts $fh ".include $f" }
    puts -nonewline $fh $body
    puts $fh ".end"
    close $fh
    set tfile [file join $dir $name.time]
    set rc [catch {exec /usr/bin/time -f "%U %S" -o $tfile ngspice -b $deck > $log 2>@1} err]
    set fh [open $log]; set text [read $fh]; close $fh
    if {[file readable $tfile]} {
        set fh [open $tfile]; set tt [read $fh]; close $fh
        if {[regexp {([0-9.]+) ([0-9.]+)\s*$} $tt -> u s]} {
            set core_s [expr {$core_s + $u + $s}]
            puts "note: deck $name took [format %.1f [expr {$u + $s}]] core-seconds"
        }
    }
    if {$rc} { fail "$name: ngspice failed ($err), see $log" }
    if {[catch {log_check $text} msg]} { fail "$name: $msg, see $log" }
    if {[catch {parse_figures $text} res]} { fail "$name: $res, see $log" }
    return $res
}

set supplies "VCC vcc 0 {vdd}\nVDDD vddd 0 {vddd}\n"

# ---- table: frequency at five codes, bias voltages ---------------------------------------------
set body $supplies
append body "VINJ injen 0 {vddd}\n"
append body "IIREF 0 iref 100u\nXbias vcc 0 iref vbnb vbhb vbxb bias\nEVBN vbn 0 vbnb 0 1\nEVBH vbh 0 vbhb 0 1\n"
# EX-OR output at rest, ideal levels as bench tff_fr: INN high, TINJ into the slave's read tail
append body "VINP inp 0 {vdd - 1.05}\nVINN inn 0 {vdd - 0.85}\n"
set save ""
set ctl ""
foreach c $codes {
    append body [tff_copy $c $c inp inn]
    append save " ckp$c ckn$c"
    append ctl [freq_meas $c 2n 16]
    append ctl "echo \"fr_code${c}_mhz = \$&f$c\"\n"
}
append body ".control\nset num_threads=1\nsave$save vbn vbh\ntran 1p 8n\n$ctl"
append body "meas tran vbn_v find v(vbn) at=1n\nmeas tran vbh_v find v(vbh) at=1n\n"
append body "echo \"vbn_v = \$&vbn_v\"\necho \"vbh_v = \$&vbh_v\"\n.endc\n"
set r [run_deck table $work $body]
if {[catch {need $r table [concat [lmap c $codes {set _ fr_code${c}_mhz}] {vbn_v vbh_v}]} vals]} { fail $vals }
set fr [dict create]
foreach c $codes v [lrange $vals 0 end-2] { dict set fr $c $v }
lassign [lrange $vals end-1 end] vbn vbh
if {[catch {nearest_code $fr $target} nc]} { fail "table: $nc" }
lassign $nc cs off
if {$off > 60.0} { fail "no code within 60 MHz of $target MHz (nearest: code $cs, $off MHz off)" }
puts "note: table [join [lmap c $codes {format "%d: %.1f" $c [dict get $fr $c]}] {, }] MHz; vbn $vbn V, vbh $vbh V; code $cs"
set common "$supplies[fixedbias $vbn $vbh]"

# ---- idle: fr with the EX-OR held idle (INJEN = 0) ---------------------------------------------
set ui0 [expr {1.0 / ($target * 2e6)}]
set body "$common\nVINJ injen 0 0\n"
append body [front_deck $prbs $ui0 $tdata $cs]
append body ".control\nset num_threads=1\nsave ckpf cknf\ntran 1p 16n 0 2p\n[freq_meas f 2n 64]"
append body "echo \"fr_idle_mhz = \$&ff\"\n.endc\n"
set r [run_deck idle $work $body]
if {[catch {need $r idle fr_idle_mhz} v]} { fail $v }
set fr_idle [lindex $v 0]
if {abs($fr_idle - [fr_interp $fr $cs]) > 100.0} {
    fail "idle: fr $fr_idle MHz against [fmt [fr_interp $fr $cs]] MHz from the table at code $cs"
}

# ---- lock runs ---------------------------------------------------------------------------------
# One lock run at detuning d (MHz) in its own folder: 1 when locked, 0 when not.
set nrun 0
proc locked_at {d} {
    global work common prbs fr_idle tdata tend tstop tsave cs root nrun
    incr nrun
    # a folder name without + or - (ngspice reads them in a wrdata path)
    set name [format "lock_%02d_%s%.2f" $nrun [expr {$d < 0 ? "m" : "p"}] [expr {abs($d)}]]
    set dir [file join $work $name]
    set ui [expr {1.0 / (2e6 * ($fr_idle + $d))}]
    set body "$common\nVINJ injen 0 {vddd}\n"
    append body [front_deck $prbs $ui $tdata $cs]
    append body ".control\nset num_threads=1\nsave ckpf cknf\ntran 1p $tstop $tsave 2p\n"
    append body "let vd = v(ckpf) - v(cknf)\nwrdata [file join $dir lock_ck.txt] vd\n"
    append body "setplot new\ncompose par values [format %.9e $ui] $tdata [format %.9e $tend]\n"
    append body "wrdata [file join $dir lock_par.txt] par\n.endc\n"
    run_deck lock $dir $body
    if {[catch {lock_figures $root $dir} f]} { fail "$name: $f" }
    set ok [dict get $f locked]
    puts [format "note: %s: detuning %+.2f MHz, bit rate %.3f Mb/s: period error %.4f %%, drift %.4f UI: %s" \
              $name $d [expr {2 * ($fr_idle + $d)}] [dict get $f period_err_pct] \
              [dict get $f phase_drift_ui] [expr {$ok ? "locked" : "not locked"}]]
    return $ok
}

# Each edge by bisection, a fixed count of steps between a locked inner detuning (+-40 MHz;
# 0 if that does not lock) and an unlocked outer one (+-400 MHz), both checked by a run first;
# the edge is the last locked detuning. Near an edge the settling time grows without bound,
# so the edge is that of lock within the 40 ns window, which is what the rows judge.
if {[catch {edge_search locked_at $inner $outer $steps} hi]} { fail "upper edge: $hi" }
if {[catch {edge_search locked_at [expr {-$inner}] [expr {-$outer}] $steps} lo]} { fail "lower edge: $lo" }
set edge_hi [lindex $hi 0]
set edge_lo [lindex $lo 0]
set res [expr {max(abs([lindex $hi 1] - $edge_hi), abs([lindex $lo 1] - $edge_lo))}]
if {[catch {range_figures $edge_hi $edge_lo} g]} { fail $g }

puts "note: not measured here: the logic-divider threshold of design review R3"
puts "code_cs = $cs"
puts "fr_idle_mhz = [format %.2f $fr_idle]"
puts "edge_hi_mhz = [format %.2f $edge_hi]"
puts "edge_lo_mhz = [format %.2f $edge_lo]"
puts "halfrange_mhz = [format %.2f [dict get $g halfrange]]"
puts "centre_mhz = [format %.2f [dict get $g centre]]"
# budget_mhz = halfrange - 2 x (40 + |centre|) (R18): a figure, not gated
puts "budget_mhz = [format %.2f [dict get $g budget]]"
puts "resolution_mhz = [format %.2f $res]"
puts "core_s = [format %.1f $core_s]"
