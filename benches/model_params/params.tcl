# Frequency at a code, linear between the codes listed (the model's own rule, model/
# tanlock_model.sv); fr is a dict code -> MHz holding codes 0 and 127.
proc fr_interp {fr code} {
    set ks [lsort -integer [dict keys $fr]]
    if {[lindex $ks 0] != 0 || [lindex $ks end] != 127} { error "fr table lacks code 0 or 127: $ks" }
    if {![string is integer -strict $code] || $code < 0 || $code > 127} { error "code $code out of 0..127" }
    for {set i 1} {$i < [llength $ks]} {incr i} {
        set k0 [lindex $ks [expr {$i - 1}]]; set k1 [lindex $ks $i]
        if {$code <= $k1} {
            set f0 [dict get $fr $k0]; set f1 [dict get $fr $k1]
            return [expr {$f0 + ($f1 - $f0) * ($code - $k0) / double($k1 - $k0)}]
        }
    }
}

# The bit indices K of the data transitions of the PRBS7 source (tests/cases/prbs7.spice):
# PWL lines "+ {tdata+K*ui-25p} A {tdata+K*ui+25p} B", the transition centred on tdata + K ui.
proc prbs_edges {path} {
    if {![file readable $path]} { error "missing $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set ks {}
    foreach line [split $text \n] {
        if {![string match "+ \{tdata+*" $line]} continue
        if {![regexp {^\+ \{tdata\+(\d+)\*ui-(\d+)p\} (-?1) \{tdata\+(\d+)\*ui\+(\d+)p\} (-?1)\s*$} \
                  $line -> k1 h1 a k2 h2 b] || $k1 != $k2 || $h1 != $h2 || $a != -$b} {
            error "$path: unread transition line: $line"
        }
        if {[llength $ks] && $k1 <= [lindex $ks end]} { error "$path: transitions not increasing at $k1" }
        lappend ks $k1
    }
    if {[llength $ks] < 16} { error "$path: [llength $ks] transitions, 16 at least wanted" }
    return $ks
}

# Zero crossings of a waveform given as a list of {t v} rows (time increasing): a dict with
# lists rise and fall, linear interpolation between points.
proc crossings {rows} {
    set rise {}; set fall {}
    set tp ""; set vp ""
    foreach r $rows {
        if {[llength $r] != 2} { error "row not {t v}: $r" }
        lassign $r t v
        if {![string is double -strict $t] || ![string is double -strict $v]} { error "not a number: $r" }
        if {$tp ne ""} {
            if {$t <= $tp} { error "time not increasing at $t" }
            if {$vp < 0 && $v >= 0} { lappend rise [expr {$tp - $vp * ($t - $tp) / ($v - $vp)}] }
            if {$vp > 0 && $v <= 0} { lappend fall [expr {$tp - $vp * ($t - $tp) / ($v - $vp)}] }
        }
        set tp $t; set vp $v
    }
    return [dict create rise $rise fall $fall]
}

# The EX-OR's pulses against the data transitions that made them: E = OUTP - OUTN as {t v}
# rows, transitions at tdata + K ui (K from ks). For each transition inside [tfrom, tto], its
# pulse is the first rising crossing of E after it and within one UI; latency = that rise less
# the transition, pulse = the next falling crossing less the rise. Every rising crossing in
# the window must belong to a transition (no stray pulse) and every transition must have one.
# Returns a dict: n, lat, pw (means, seconds), lat_min, lat_max, pw_min, pw_max.
proc front_pulses {rows tdata ui ks tfrom tto} {
    set c [crossings $rows]
    set rise [dict get $c rise]; set fall [dict get $c fall]
    set lats {}; set pws {}; set used {}
    foreach k $ks {
        set tk [expr {$tdata + $k * $ui}]
        if {$tk < $tfrom || $tk > $tto} continue
        set r ""
        foreach x $rise { if {$x > $tk} { set r $x; break } }
        if {$r eq "" || $r >= $tk + $ui} { error "no E pulse within one UI of the transition at $tk s" }
        set f ""
        foreach x $fall { if {$x > $r} { set f $x; break } }
        if {$f eq ""} { error "the E pulse from $r s does not end" }
        lappend lats [expr {$r - $tk}]; lappend pws [expr {$f - $r}]; lappend used $r
    }
    if {[llength $lats] < 8} { error "[llength $lats] transitions in the window, 8 at least wanted" }
    set w0 [lindex $used 0]; set w1 [lindex $used end]
    foreach x $rise {
        if {$x >= $w0 && $x <= $w1 && [lsearch -exact -real $used $x] < 0} {
            error "a stray E pulse at $x s, after no transition"
        }
    }
    set n [llength $lats]
    return [dict create n $n lat [expr {[tcl::mathop::+ {*}$lats] / $n}] \
                pw [expr {[tcl::mathop::+ {*}$pws] / $n}] \
                lat_min [tcl::mathfunc::min {*}$lats] lat_max [tcl::mathfunc::max {*}$lats] \
                pw_min [tcl::mathfunc::min {*}$pws] pw_max [tcl::mathfunc::max {*}$pws]]
}

# What the parameters are made from: the leaf netlists of the block runs, the DAC's (whose
# share law the ideal tails copy), the scripts that run and read the block runs, the data
# pattern, the corners and the simulator settings. The md5 of all that, in this order, with
# comment lines left out (a line whose first character other than a blank is "*" in a SPICE
# file, such as xschem's path line, or "#" in a Tcl or TOML file) and blank lines: a comment
# does not move a parameter.
proc params_sources {root} {
    set l {}
    # the drawn leaves extracted (make pex), as the sign-off simulates them; the others' schematics
    foreach c {bias inbuf delay dac} { lappend l [file join $root build netlist $c.spice] }
    foreach c {xor tff} { lappend l [file join $root build pex $c.spice] }
    foreach f {benches/model_params.tcl benches/model_params/fit.tcl benches/model_params/params.tcl
               tests/cases/prbs7.spice signoff/model_params.toml signoff/tanlock.limits.toml} {
        lappend l [file join $root {*}[split $f /]]
    }
    return $l
}
proc params_fingerprint {root} {
    set text ""
    foreach f [params_sources $root] {
        if {![file readable $f]} { error "missing $f" }
        set fh [open $f]; set t [read $fh]; close $fh
        set c [expr {[string match *.spice $f] ? "*" : "#"}]
        set keep {}
        foreach l [split $t \n] {
            set x [string trimleft $l]
            if {$x eq "" || [string index $x 0] eq $c} continue
            lappend keep $l
        }
        set t [join $keep \n]
        append text "== [file tail $f]\n$t"
    }
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                 fp[pid][clock clicks].txt]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    set rc [catch {exec md5sum $tmp} out]
    file delete $tmp
    if {$rc || ![regexp {^([0-9a-f]{32})\s} $out -> h]} { error "md5sum failed: $out" }
    return $h
}

# A parameter file: "KEY VALUE" lines (fr CODE MHZ for the table), '#' comments, and the
# comment "# fingerprint: HEX" that scripts/model_params_commit.tcl writes. Returns a dict with
# fr (code -> MHz), the other keys, and fingerprint ("" when the file has none).
proc read_params {path} {
    if {![file readable $path]} { error "missing $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set d [dict create fr {} fingerprint ""]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[regexp {^# fingerprint: ([0-9a-f]{32})$} $line -> h]} { dict set d fingerprint $h; continue }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "fr" && [llength $w] == 3 && [string is integer -strict [lindex $w 1]]
            && [string is double -strict [lindex $w 2]]} {
            dict set d fr [lindex $w 1] [lindex $w 2]
        } elseif {[llength $w] == 2 && [lindex $w 0] in {omega_l psi_rad latency_ps pulse_ps shift_mhz}
                  && [string is double -strict [lindex $w 1]]} {
            dict set d [lindex $w 0] [lindex $w 1]
        } else {
            error "$path line $n: unread: $line"
        }
    }
    foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} {
        if {![dict exists $d $k]} { error "$path: no $k" }
    }
    fr_interp [dict get $d fr] 0
    return $d
}

# ---- pieces of the block runs' decks ----------------------------------------------------------
# Ideal DAC tails of one tff copy at a code: per latch 1 mA split read/hold by the share
# a = (457 x 100 uA/88 + code x 100 uA/88 x 1.915/1.5) / 1 mA (cells/dac.sch), TINJ 0.1 mA.
proc tails {tag code} {
    set a [expr {(457 * 100e-6 / 88 + $code * 100e-6 / 88 * 1.915 / 1.5) / 1e-3}]
    set r [expr {$a * 1e-3}]
    set h [expr {(1 - $a) * 1e-3}]
    return "ITM$tag tm$tag 0 $r\nIHM$tag hm$tag 0 $h\nITS$tag ts$tag 0 $r\nIHS$tag hs$tag 0 $h\nITI$tag ti$tag 0 0.1m\n"
}

# One tff copy: injection inputs INP INN, its tails, clock and divider loads, start kick.
# cur, when given, holds the tail currents (tails_i); else the share law at the code (tails).
proc tff_copy {tag code inp inn {cur ""}} {
    set s "Xt$tag vcc 0 $inp $inn tm$tag hm$tag ts$tag hs$tag ti$tag ckp$tag ckn$tag cdp$tag cdn$tag vbn vbh tff\n"
    append s [expr {$cur eq "" ? [tails $tag $code] : [tails_i $tag $cur]}]
    # loads: clock 50 fF a side, divider input about 20 fF a side (as bench tff_fr)
    append s "CLP$tag ckp$tag 0 50f\nCLN$tag ckn$tag 0 50f\nCDP$tag cdp$tag 0 20f\nCDN$tag cdn$tag 0 20f\n"
    # defined start: 0.5 mA from the master node MP for 50 ps (as the whole-chain benches)
    append s "IK$tag xt$tag.mp 0 PULSE(0 0.5m 0 10p 10p 50p 1)\n"
    return $s
}

# The DAC alone for a DC sweep of its code: a code voltage K (source VK, swept by the deck),
# each bit a B-source of it at 0 or vddd (K + 0.5 floored, so no bit flips on a rounding), and
# each tail held by a source VL<TAIL> at the level where the tff holds it (at tt, 2.5 V: read
# and hold tails 0.86 V, injection tail 0.74 V), its current the DAC's sink current. The
# outputs are cascoded, so 0.1 V moves them by well under 0.1 %. With the tff itself as the
# load the operating point failed at tt, 0 C (NaN in the HBT temperature limiting).
proc dac_sweep_copy {} {
    set s "Xd vcc vddd 0 c6 c5 c4 c3 c2 c1 c0 tm hm ts hs ti vbn dac\nVK k 0 0\n"
    for {set b 6} {$b >= 0} {incr b -1} {
        append s "BC$b c$b 0 V = vddd*(floor((v(k)+0.5)/[expr {1 << $b}]) - 2*floor((v(k)+0.5)/[expr {1 << ($b + 1)}]))\n"
    }
    foreach n {tm hm ts hs ti} {
        set v [expr {$n eq "ti" ? "{vdd - 1.76}" : "{vdd - 1.64}"}]
        append s "VL[string toupper $n] $n 0 $v\n"
    }
    return $s
}

# The sweep's rows as the deck writes them (wrdata, one scale): K and the five tails' currents
# tm hm ts hs ti in amperes. A dict code -> {tm I hm I ts I hs I ti I}. A row that is not six
# numbers, a code that is not a whole number in 0..127 or given twice, or a tail outside
# 10 uA .. 1.5 mA fails.
proc read_dac_sweep {path} {
    if {![file readable $path]} { error "missing $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set d [dict create]
    foreach row [split [string trim $text] \n] {
        set w [regexp -all -inline {\S+} $row]
        if {[llength $w] != 6} { error "$path: unread row: $row" }
        foreach x $w { if {![string is double -strict $x]} { error "$path: not a number in: $row" } }
        set k [lindex $w 0]
        set c [expr {round($k)}]
        if {abs($k - $c) > 1e-6 || $c < 0 || $c > 127} { error "$path: code $k is not one of 0..127" }
        if {[dict exists $d $c]} { error "$path: code $c twice" }
        set cur [dict create]
        foreach n {tm hm ts hs ti} i [lrange $w 1 end] {
            if {$i < 10e-6 || $i > 1.5e-3} { error "$path: at code $c tail $n carries $i A" }
            dict set cur $n $i
        }
        dict set d $c $cur
    }
    if {![dict size $d]} { error "$path: no rows" }
    return $d
}

# The frequency table at every code of dcur (code -> tail currents): f_fr against the read
# tail's current (tm), linear between the points pts ({current MHz} pairs, any order, two
# at least), extrapolated along the end segments. Two points at one current fail.
proc fr_by_current {pts dcur} {
    if {[llength $pts] < 2} { error "two points at least wanted" }
    set pts [lsort -real -index 0 $pts]
    for {set k 1} {$k < [llength $pts]} {incr k} {
        if {[lindex $pts $k 0] <= [lindex $pts [expr {$k - 1}] 0]} { error "two points at one current: [lindex $pts $k 0] A" }
    }
    set tab [dict create]
    dict for {c cur} $dcur {
        set i [dict get $cur tm]
        for {set k 1} {$k < [llength $pts] - 1} {incr k} { if {$i <= [lindex $pts $k 0]} break }
        lassign [lindex $pts [expr {$k - 1}]] i0 f0
        lassign [lindex $pts $k] i1 f1
        dict set tab $c [expr {$f0 + ($f1 - $f0) * ($i - $i0) / ($i1 - $i0)}]
    }
    return $tab
}

# Tails of one tff copy with given currents (a dict tm hm ts hs ti, amperes).
proc tails_i {tag cur} {
    set s ""
    foreach {n src} {tm ITM hm IHM ts ITS hs IHS ti ITI} {
        append s "$src$tag $n$tag 0 [format %.6e [dict get $cur $n]]\n"
    }
    return $s
}

# Bias of the decks with the EX-OR: vbn and vbh (read from the bias cell in a deck of its own)
# as ideal sources, the L1 reference of bench xor_pulse (one Vbe of an npn13G2 at 0.5 mA below
# VCC, own supply), rshunt = 1e8 (with 1e9 the EX-OR's operating point fails at ff_hot on the
# schematic; benches/model_params.tcl says more).
proc fixedbias {vbn vbh} {
    return ".option rshunt=1e8\nVBN vbn 0 $vbn\nVBH vbh 0 $vbh\nVccr vccr 0 {vdd}\nXQR vccr vccr l1 0 npn13G2 Nx=1\nIr l1 0 0.5m\n"
}
