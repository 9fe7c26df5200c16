#!/usr/bin/env tclsh

proc fail {msg} {
    puts stderr "model_params: $msg"
    exit 1
}

set root [pwd]
# PI, wrap, and the injection fit
source [file join $root benches model_params fit.tcl]
# fr_interp, prbs_edges, front_pulses
source [file join $root benches model_params params.tcl]

# Options (signoff runs it with none; bench model and detune's post script call it):
#   -code C      block runs at code C alone: one table deck there (fr and the bias readings),
#                then injection, front end and lock runs at C; params.txt then carries f_fr at C
#                as a flat table (a model run at code C only)
#   -fr F        with -code: f_fr at C given (MHz, a macro run's own trim reading), so no
#                table deck (a bias deck gives the bias readings)
#   -inject 0|1  with -code: 0 stops after the table deck at C, which prints fr alone
#   -check 0|1   the lock run at 3 Delta and the model's self-check (default 1)
#   -temp T      every deck at T degrees C instead of the header's .temp
#   -header F -netlist F -out DIR -corner NAME   instead of SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                SIGNOFF_DIR, SIGNOFF_CORNER
set opt [dict create -code "" -fr "" -inject 1 -check 1 -temp "" -header "" -netlist "" -out "" -corner ""]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { fail "unknown option $k" }
    dict set opt $k $v
}
foreach {k e} {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -out SIGNOFF_DIR -corner SIGNOFF_CORNER} {
    if {[dict get $opt $k] eq ""} {
        if {![info exists env($e)] || $env($e) eq ""} { fail "$e not set and no $k given" }
        dict set opt $k $env($e)
    }
}
set one_code [dict get $opt -code]
if {$one_code ne "" && (![string is integer -strict $one_code] || $one_code < 0 || $one_code > 127)} {
    fail "-code $one_code is not a code 0..127"
}
set given_fr [dict get $opt -fr]
if {$given_fr ne "" && ($one_code eq "" || ![string is double -strict $given_fr])} {
    fail "-fr wants a number and -code"
}
set do_inject [dict get $opt -inject]
if {$do_inject ni {0 1} || (!$do_inject && ($one_code eq "" || $given_fr ne ""))} {
    fail "-inject 0 wants -code and a table deck"
}
set do_check [dict get $opt -check]
if {$do_check ni {0 1}} { fail "-check $do_check is not 0 or 1" }
set work [file normalize [dict get $opt -out]]
set corner [dict get $opt -corner]
file mkdir $work
foreach tool {ngspice iverilog vvp /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
# what the parameters are made from (params_sources), before anything runs
if {[catch {params_fingerprint $root} fingerprint]} { fail $fingerprint }
set header [dict get $opt -header]
set netlist [dict get $opt -netlist]
foreach f [list $header $netlist] { if {![file readable $f]} { fail "missing $f" } }
# another temperature: a copy of the header with its one .temp line replaced
set temp [dict get $opt -temp]
if {$temp ne ""} {
    if {![string is double -strict $temp]} { fail "-temp $temp is not a number" }
    set fh [open $header]; set htext [read $fh]; close $fh
    if {[regexp -all -line {^\.temp\s} $htext] != 1} { fail "$header: one .temp line wanted" }
    regsub -line {^\.temp\s.*$} $htext ".temp $temp" htext
    set header [file join $work header_temp.spice]
    set fh [open $header w]; puts -nonewline $fh $htext; close $fh
}
set fh [open $netlist]; set nltext [read $fh]; close $fh
set includes [list $header $netlist]
foreach c {tff xor bias inbuf delay dac} {
    if {![regexp -nocase -line "^\\.subckt\\s+$c\\s" $nltext]} {
        fail "the netlist holds no $c (the bench entry's cell lists every leaf it simulates)"
    }
}
foreach f [list [file join $root model tanlock_model.sv] \
               [file join $root benches model_params model_tb.sv] \
               [file join $root tests cases prbs7.spice]] {
    if {![file readable $f]} { fail "missing $f" }
}

# ---- settings --------------------------------------------------------------------------------
set codes {0 32 64 96 127}
set target 4899.5       ;# MHz, the clock at 9.799 Gb/s
set delta 30.0          ;# MHz, the clock's offset from the centre in the lock runs
set tsk 51e-12          ;# the delay cell's copy DD: 0.5 UI at 9.799 Gb/s, as bench xor_pulse
set tedge 20e-12        ;# ideal data edges, 0-100 %
set tdata 1e-9          ;# 1010 data from here (the tff's start kick settles in about 1 ns)
# Transients: trapezoidal at 2 ps at most, as the whole-macro lock runs (trapezoidal at 3 ps):
# at tt it reads f_fr within 0.15 MHz, omega_l within 0.1 % and psi within 2 mrad of the
# sign-off's gear method at 1 ps, at 0.6 of the cost; gear at 2 ps read f(127) 9 MHz low.
set tmax 2p
set meth "option method=trap\n"
set tstop_lock 10e-9    ;# lock runs: 10 ns (40 ns moved omega_l by 0.15 % and psi by 2 mrad at tt)
set nwin 32             ;# lock runs: the phase is read over the last nwin clock cycles

set core_s 0.0

# ---- ngspice ---------------------------------------------------------------------------------
# Writes NAME.sp in the work folder, runs it in batch (one thread), and returns the
# "name = number" lines it echoed as a dict. Any ngspice error or a non-numeric value fails.
proc run_deck {name body} {
    global work includes core_s
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set fh [open $deck w]
    puts $fh "model_params $name"
    foreach f $includes { puts $fh ".include $f" }
    puts -nonewline $fh $body
    puts $fh ".end"
    close $fh
    set tfile [file join $work $name.time]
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
    foreach pat {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)timestep too small}
                 {(?i)no convergence} {(?i)measure.*failed} {(?i)^.*: no such vector}} {
        if {[regexp -line $pat $text line]} { fail "$name: \"$line\" in $log" }
    }
    set res [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]
            || [string match -nocase *inf* $v]} {
            fail "$name: $k = $v is not a number"
        }
        dict set res $k $v
    }
    return $res
}

proc need {res name keys} {
    foreach k $keys {
        if {![dict exists $res $k]} { fail "$name: no value for $k" }
    }
}

# tails, tff_copy and fixedbias: benches/model_params/params.tcl (shared with bench lockrange)
# The EX-OR driving a tff copy's injection pair: data D (B input, L1) and DD (A input, L0),
# +-0.125 V a side about their levels as bench xor_pulse, from ideal sources vd$tag, vdd$tag
# (-1 .. +1), and the wire from the EX-OR to the tff, 8 fF a side (spice/tanlock.spice).
proc xor_copy {tag dsrc ddsrc} {
    set s "Vd$tag d$tag 0 $dsrc\nVdd$tag dd$tag 0 $ddsrc\n"
    append s "Bap$tag ap$tag 0 V = v(vcc) - 0.125 + 0.125*v(dd$tag)\n"
    append s "Ban$tag an$tag 0 V = v(vcc) - 0.125 - 0.125*v(dd$tag)\n"
    append s "Bbp$tag bp$tag 0 V = v(l1) - 0.125 + 0.125*v(d$tag)\n"
    append s "Bbn$tag bn$tag 0 V = v(l1) - 0.125 - 0.125*v(d$tag)\n"
    append s "Xx$tag vcc vddd 0 ap$tag an$tag bp$tag bn$tag ep$tag en$tag injen vbn vbh xor\n"
    append s "CwEP$tag ep$tag 0 8f\nCwEN$tag en$tag 0 8f\n"
    return $s
}

# Supplies and bias. Deck table: the bias cell at IREF = 100 uA, its VBN and VBH copied by
# ideal buffers and read at 1 ns. The decks with the EX-OR: those two readings as ideal
# sources (as the EX-OR's own bench takes them), and the L1 reference of bench xor_pulse (one
# Vbe of an npn13G2 at 0.5 mA below VCC, own supply); with the bias cell in these decks the
# operating point failed (NaN in the HBT temperature limiting, at tt). These decks also set
# rshunt=1e8 (10 nA/V on every node, against the sign-off's 1e9): with 1e9 the EX-OR's own
# operating point fails at ff_hot on the schematic (bench xor_pulse alone as well); at tt
# 1e8 moves latency and pulse by 0.04 ps and fr by 0.14 MHz. No DAC here for it to load.
# In the macro the EX-OR's tails sit on VBX, a diode of VBN's current density whose operating
# point lies within 1 uV of VBN's at the five corners (bias cell alone, 2026-12-24) and 3.4 uV
# in the macro at tt (bench injstep's vbx_minus_vbn_mv), so the EX-OR copies here take the
# VBN reading, and INJEN stays at 1 (no edge).
set supplies {VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
VINJ injen 0 {vddd}
}
set biascell {IIREF 0 iref 100u
Xbias vcc 0 iref vbnb vbhb vbxb bias
EVBN vbn 0 vbnb 0 1
EVBH vbh 0 vbhb 0 1
}

# 16 clock cycles from td: frequency in MHz as variable f$tag.
proc freq_meas {tag td {n 16}} {
    return "let dk$tag = v(ckp$tag) - v(ckn$tag)\nmeas tran a$tag when dk$tag=0 rise=1 td=$td\nmeas tran b$tag when dk$tag=0 rise=[expr {$n + 1}] td=$td\nlet f$tag = $n/(b$tag - a$tag)/1e6\n"
}

proc fmt {x} { return [format %.6g $x] }

# ---- 0: the DAC's tail currents ----------------------------------------------------------------
# The DAC's operating point at the codes asked (a DC sweep, dac_sweep_copy); the tff copies of
# every transient then run on ideal tails carrying these currents. A transient with the DAC
# itself took four times as long (its PSP devices), and the DAC's outputs are cascoded sources
# that the oscillation does not move.
proc dac_sweep {name from to} {
    global supplies biascell work tails_n
    set sfile [file join $work $name.txt]
    set body "$supplies$biascell[dac_sweep_copy].control\nset num_threads=1\ndc vk $from $to 1\n"
    foreach n $tails_n { append body "let s_$n = -i(vl$n)\n" }
    append body "set wr_singlescale\nwrdata $sfile [join [lmap n $tails_n {string cat s_$n}]]\n.endc\n"
    run_deck $name $body
    if {[catch {read_dac_sweep $sfile} d]} { fail "$name: $d" }
    if {[dict size $d] != $to - $from + 1} { fail "$name: [dict size $d] codes read, [expr {$to - $from + 1}] wanted" }
    return $d
}
proc dac_note {c} {
    global dcur
    set cur [dict get $dcur $c]
    puts [format "note: DAC at code %d: read %.4f / %.4f mA, hold %.4f / %.4f mA, injection %.4f mA" $c \
              [expr {[dict get $cur tm] * 1e3}] [expr {[dict get $cur ts] * 1e3}] \
              [expr {[dict get $cur hm] * 1e3}] [expr {[dict get $cur hs] * 1e3}] [expr {[dict get $cur ti] * 1e3}]]
}
set tails_n {tm hm ts hs ti}
if {$one_code eq ""} {
    # the DAC's law at every code
    set dcur [dac_sweep dac_sweep 0 127]
    foreach c {0 32 64 96 127} { dac_note $c }
} else {
    set dcur [dac_sweep dac_c$one_code $one_code $one_code]
    dac_note $one_code
}

# ---- 1: frequency table ----------------------------------------------------------------------
# One deck a code, each with one T-F/F copy: with five copies in one deck the operating point
# failed at some temperatures (tt at 15 C, and at 45-55 C with more Newton iterations), while
# each copy alone solved (doc/failures.md).
set fr [dict create]
set tcodes [expr {$one_code eq "" ? $codes : [list $one_code]}]
if {$given_fr ne ""} {
    # f_fr given: the bias cell's readings from its operating point alone
    set tcodes {}
    dict set fr $one_code $given_fr
    set r1 [run_deck bias "$supplies$biascell.control\nset num_threads=1\nop\nlet vbn_v = v(vbn)\nlet vbh_v = v(vbh)\necho \"vbn_v = \$&vbn_v\"\necho \"vbh_v = \$&vbh_v\"\n.endc\n"]
    need $r1 bias {vbn_v vbh_v}
    set vbn [dict get $r1 vbn_v]
    set vbh [dict get $r1 vbh_v]
}
foreach c $tcodes {
    set body "$supplies$biascell"
    # EX-OR output at rest, ideal levels as bench tff_fr: INN high, so TINJ flows into the
    # slave's read tail; 0.2 V apart so that the off injection device keeps about 50 nA
    append body "VINP inp 0 {vdd - 1.05}\nVINN inn 0 {vdd - 0.85}\n"
    append body [tff_copy $c $c inp inn [dict get $dcur $c]]
    # 2 ns to settle, then 8 cycles: 5.5 ns covers down to 2.4 GHz
    # itl1=500: with the bias cell's VBX branch the copy at code 96, tt, 15 C needed more than
    # the default 100 Newton iterations at its operating point (HBT temperature limiting);
    # an operating point that solves within 100 is the same with 500
    append body ".control\nset num_threads=1\nsave ckp$c ckn$c vbn vbh\noption itl1=500\n${meth}tran 1p 5.5n 0 $tmax\n[freq_meas $c 2n 8]"
    append body "echo \"fr_code${c}_mhz = \$&f$c\"\n"
    append body "meas tran vbn_v find v(vbn) at=1n\nmeas tran vbh_v find v(vbh) at=1n\n"
    append body "echo \"vbn_v = \$&vbn_v\"\necho \"vbh_v = \$&vbh_v\"\n.endc\n"
    set r1 [run_deck table_c$c $body]
    need $r1 table_c$c [list fr_code${c}_mhz vbn_v vbh_v]
    dict set fr $c [dict get $r1 fr_code${c}_mhz]
    # the bias cell's readings, the same in every deck: the first deck's
    if {![info exists vbn]} {
        set vbn [dict get $r1 vbn_v]
        set vbh [dict get $r1 vbh_v]
    }
}
puts "note: bias cell at 100 uA: vbn $vbn V, vbh $vbh V"
if {!$do_inject} {
    foreach c $tcodes { puts "fr_code${c}_mhz = [format %.2f [dict get $fr $c]]" }
    puts "note: ngspice core time [format %.1f $core_s] s"
    exit 0
}
set common "$supplies[fixedbias $vbn $vbh]"

if {$one_code ne ""} {
    set cs $one_code
    # a flat table: the model at code cs alone
    set frtab [dict create 0 [dict get $fr $cs] 127 [dict get $fr $cs]]
} else {
    # The table at every code: f_fr against the read tail's current, linear between the five
    # transients, at each code's current from the DAC's law.
    set pts {}
    foreach c $codes { lappend pts [list [dict get $dcur $c tm] [dict get $fr $c]] }
    if {[catch {fr_by_current $pts $dcur} frtab]} { fail "table: $frtab" }
    # the code whose frequency lies nearest the target
    set cs -1
    set best 1e99
    for {set c 0} {$c < 128} {incr c} {
        set e [expr {abs([dict get $frtab $c] - $target)}]
        if {$e < $best} { set best $e; set cs $c }
    }
    if {$best > 60.0} {
        fail "no code within 60 MHz of $target MHz (nearest: code $cs at [fmt [dict get $frtab $cs]] MHz)"
    }
}

set ccur [dict get $dcur $cs]

# ---- 2: latency, pulse width, frequencies at rest and in the pulse state at code cs ----------
set t1 0.6e-9
set t2 1.4e-9
set body $common
# copy r: a rising data edge at t1 and a falling one at t2, DD 0.5 UI later, then at rest
set ta [expr {$t1 - $tedge / 2}]
set tb [expr {$t2 - $tedge / 2}]
set pwl_d "PWL(0 -1 $ta -1 [expr {$ta + $tedge}] 1 $tb 1 [expr {$tb + $tedge}] -1)"
set pwl_dd "PWL(0 -1 [expr {$ta + $tsk}] -1 [expr {$ta + $tsk + $tedge}] 1 [expr {$tb + $tsk}] 1 [expr {$tb + $tsk + $tedge}] -1)"
append body [xor_copy r $pwl_d $pwl_dd] [tff_copy r $cs epr enr $ccur]
# copy p: D high, DD low: the EX-OR held in its pulse state
append body [xor_copy p "DC 1" "DC -1"] [tff_copy p $cs epp enp $ccur]
set ctl "let ve = v(epr) - v(enr)\n"
append ctl "meas tran td1 when v(dr)=0 rise=1\nmeas tran td2 when v(dr)=0 fall=1\n"
append ctl "meas tran te1 when ve=0 rise=1 td=[expr {$t1 - 0.1e-9}]\nmeas tran te2 when ve=0 fall=1 td=[expr {$t1 - 0.1e-9}]\n"
append ctl "meas tran te3 when ve=0 rise=1 td=[expr {$t2 - 0.1e-9}]\nmeas tran te4 when ve=0 fall=1 td=[expr {$t2 - 0.1e-9}]\n"
append ctl "let lat = (te1 - td1 + te3 - td2)/2*1e12\nlet pw = (te2 - te1 + te4 - te3)/2*1e12\n"
append ctl "let pwr = (te2 - te1)*1e12\nlet pwf = (te4 - te3)*1e12\n"
append ctl [freq_meas r 2.2n] [freq_meas p 2.2n]
append ctl "meas tran epv find ve at=2n\nlet sh = fp - fr\n"
foreach k {lat pw pwr pwf fr fp sh} { append ctl "echo \"x_$k = \$&$k\"\n" }
append ctl "echo \"x_ep = \$&epv\"\n"
append body ".control\nset num_threads=1\nsave dr epr enr ckpr cknr ckpp cknp\n${meth}tran 1p 6n 0 $tmax\n$ctl.endc\n"
set r2 [run_deck inject $body]
need $r2 inject {x_lat x_pw x_pwr x_pwf x_fr x_fp x_sh x_ep}
set lat [dict get $r2 x_lat]
set pw [dict get $r2 x_pw]
set frs [dict get $r2 x_fr]
set shift [dict get $r2 x_sh]
if {$pw < 10 || $pw > 100} { fail "inject: pulse width $pw ps out of any sense" }
if {$lat < 0 || $lat > 100} { fail "inject: latency $lat ps out of any sense" }
puts "note: code $cs: pulse [fmt [dict get $r2 x_pwr]] ps (rising D), [fmt [dict get $r2 x_pwf]] ps (falling D); E at rest [fmt [dict get $r2 x_ep]] V; fr $frs MHz here against [fmt [fr_interp $frtab $cs]] MHz in the table"

# ---- 2b: the macro's front end: data pin to EX-OR output -----------------------------------------
# The input buffer, the delay cell and the EX-OR as spice/tanlock.spice wires them (wire
# capacitors too), the EX-OR driving a tff copy at code cs, from the whole-chain benches' PRBS7
# source (tests/cases/prbs7.spice: 50 ohm a side, 50 ps edges centred on tdata + K UI) at
# 40 mVpp and 9.799 Gb/s. latency_pin: each transition's centre to its E pulse's rising zero
# crossing; pulse_pin: that pulse's width; means over the transitions from 4 UI to 36 UI after
# data start (front_pulses). These are the macro's latency and pulse width, referred to the
# data pin, the reference of the clock phase (t_data at the pins); the block runs' latency_ps and pulse_ps (ideal D and DD at the EX-OR) serve the fit only.
set ui0 [expr {1.0 / ($target * 2e6)}]
set body $common
append body ".include [file join $root tests cases prbs7.spice]\n"
append body "Xsrc dinp dinn prbs7_src ui=$ui0 tdata=$tdata vin_pp=0.04 vcc={vdd}\n"
append body "Xin vcc 0 dinp dinn dp dn vbn vbh inbuf\n"
append body "Xdel vcc 0 dp dn ddp ddn vbn vbh delay\n"
append body "Xxf vcc vddd 0 ddp ddn dp dn epf enf injen vbn vbh xor\n"
append body "CwDP dp 0 10f\nCwDN dn 0 10f\nCwDDP ddp 0 8f\nCwDDN ddn 0 8f\nCwEP epf 0 8f\nCwEN enf 0 8f\n"
append body [tff_copy f $cs epf enf $ccur]
# gmin 1e-11 against the sign-off's 1e-10: with 1e-10 this deck's operating point gave NaN
# at tt and 75 C alone of 0-85 C (doc/failures.md); 1e-11 perturbs the junctions less.
append body ".option gmin=1e-11\n"
set tfront [expr {$tdata + 40 * $ui0}]
set efile [file join $work front_e.txt]
append body ".control\nset num_threads=1\nsave epf enf\n${meth}tran 1p $tfront 0 $tmax\n"
append body "let ve = v(epf) - v(enf)\nset wr_singlescale\nwrdata $efile ve\n.endc\n"
run_deck front $body
if {![file readable $efile]} { fail "front: no $efile" }
set rows {}
set fh [open $efile]
while {[gets $fh line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w]} continue
    if {[llength $w] != 2} { close $fh; fail "front: unread line in $efile: $line" }
    lappend rows $w
}
close $fh
if {[catch {front_pulses $rows $tdata $ui0 [prbs_edges [file join $root tests cases prbs7.spice]] \
                [expr {$tdata + 4 * $ui0}] [expr {$tdata + 36 * $ui0}]} fp]} {
    fail "front: $fp"
}
set lat_pin [expr {[dict get $fp lat] * 1e12}]
set pw_pin [expr {[dict get $fp pw] * 1e12}]
puts [format "note: front end, %d transitions: latency %.2f ps (%.2f to %.2f), pulse %.2f ps (%.2f to %.2f)" \
          [dict get $fp n] $lat_pin [expr {[dict get $fp lat_min] * 1e12}] \
          [expr {[dict get $fp lat_max] * 1e12}] $pw_pin [expr {[dict get $fp pw_min] * 1e12}] \
          [expr {[dict get $fp pw_max] * 1e12}]]
if {$pw_pin < 10 || $pw_pin > 100 || $lat_pin < 0 || $lat_pin > 100} {
    fail "front: latency $lat_pin ps or pulse $pw_pin ps out of any sense"
}

# ---- 3-5: locked runs at +-delta, and the check at 3 delta ---------------------------------------
# f_b / 2 = fr + shift x pulse x f_b + delta  ->  f_b = (fr + delta) / (1/2 - shift x pulse)
proc bitrate {frs shift pw d} {
    return [expr {($frs + $d) * 1e6 / (0.5 - $shift * 1e6 * $pw * 1e-12)}]
}

# Circular mean of 2 phi_m (pulse middle) over the rising clock crossings in rises.
proc locked_x {rises fc tdata lat pw} {
    global PI
    set sx 0.0; set cx 0.0
    foreach r $rises {
        set x [expr {4 * $PI * $fc * ($tdata + ($lat + $pw / 2) * 1e-12 - $r)}]
        set sx [expr {$sx + sin($x)}]; set cx [expr {$cx + cos($x)}]
    }
    return [wrap [expr {atan2($sx, $cx)}] [expr {2 * $PI}]]
}

# Lock checks on the window's rising crossings: mean period against 2 UI, and the phase of the
# window's second half less that of its first.
proc lock_check {name rises fc tdata lat pw} {
    global PI
    set n [llength $rises]
    set per [expr {([lindex $rises end] - [lindex $rises 0]) / ($n - 1)}]
    set perr [expr {abs($per * $fc - 1)}]
    set h [expr {$n / 2}]
    set xa [locked_x [lrange $rises 0 [expr {$h - 1}]] $fc $tdata $lat $pw]
    set xb [locked_x [lrange $rises $h end] $fc $tdata $lat $pw]
    set dx [expr {[wrap [expr {$xb - $xa + $PI}] [expr {2 * $PI}]] - $PI}]
    puts "note: $name: period off 2 UI by [format %.4f [expr {$perr * 100}]] %, clock phase drift [format %.4f [expr {$dx / 2}]] rad over [expr {$n / 2}] cycles"
    if {$perr > 2e-4 || abs($dx / 2) > 0.02} { fail "$name: not locked by the window" }
}

set fb [dict create]
set xtr [dict create]
set twin [dict create]
set sgns [expr {$do_check ? {plus minus check} : {plus minus}}]
foreach sgn $sgns d [lrange [list $delta [expr {-$delta}] [expr {3 * $delta}]] 0 [llength $sgns]-1] {
    set f_b [bitrate $frs $shift $pw $d]
    set ui [expr {1.0 / $f_b}]
    set fc [expr {$f_b / 2}]
    dict set fb $sgn $f_b
    set tw [expr {$tstop_lock - ($nwin + 1.5) / $fc}]
    dict set twin $sgn $tw
    set body $common
    set td [expr {$tdata - $tedge / 2}]
    set pd "PULSE(-1 1 $td $tedge $tedge [expr {$ui - $tedge}] [expr {2 * $ui}])"
    set pdd "PULSE(-1 1 [expr {$td + $tsk}] $tedge $tedge [expr {$ui - $tedge}] [expr {2 * $ui}])"
    append body [xor_copy l $pd $pdd] [tff_copy l $cs epl enl $ccur]
    set ctl "let dk = v(ckpl) - v(cknl)\nlet ve = v(epl) - v(enl)\n"
    for {set i 1} {$i <= $nwin} {incr i} {
        append ctl "meas tran r$i when dk=0 rise=$i td=$tw\necho \"rise$i = \$&r$i\"\n"
    }
    # the EX-OR pulse in the window (in-run latency, against the data edge before it)
    append ctl "meas tran ea when ve=0 rise=1 td=$tw\nmeas tran eb when ve=0 fall=1 td=$tw\n"
    append ctl "meas tran ec when ve=0 fall=2 td=$tw\n"
    append ctl "echo \"erise = \$&ea\"\necho \"efall = \$&eb\"\necho \"efall2 = \$&ec\"\n"
    append body ".control\nset num_threads=1\nsave ckpl cknl epl enl\n${meth}tran 1p $tstop_lock 0 $tmax\n$ctl.endc\n"
    set r [run_deck lock_$sgn $body]
    set keys {erise efall efall2}
    for {set i 1} {$i <= $nwin} {incr i} { lappend keys rise$i }
    need $r lock_$sgn $keys
    set rises {}
    for {set i 1} {$i <= $nwin} {incr i} { lappend rises [dict get $r rise$i] }
    lock_check "lock $sgn (f_b [format %.2f [expr {$f_b / 1e6}]] Mb/s)" $rises $fc $tdata $lat $pw
    set ea [dict get $r erise]
    set k [expr {floor(($ea - $tdata) / $ui)}]
    set ef [dict get $r efall]
    if {$ef < $ea} { set ef [dict get $r efall2] }
    puts "note: lock $sgn: in-run latency [fmt [expr {($ea - $tdata - $k * $ui) * 1e12}]] ps, pulse [fmt [expr {($ef - $ea) * 1e12}]] ps"
    dict set xtr $sgn [locked_x $rises $fc $tdata $lat $pw]
}

# ---- omega_l and psi (benches/model_params/fit.tcl) --------------------------------------------
if {[catch {fit_injection [dict get $xtr plus] [dict get $xtr minus] [dict get $fb plus] \
                [dict get $fb minus] [expr {$frs * 1e6}] [expr {$shift * 1e6}] [expr {$lat * 1e-12}] \
                [expr {$pw * 1e-12}] [expr {$delta * 1e6}]} fit]} {
    fail "fit: $fit"
}
set omega [dict get $fit omega]
set psi [dict get $fit psi]
puts "note: averaged fit omega_l [fmt [expr {[dict get $fit omega_avg] / 1e9}]], psi_rad [fmt [dict get $fit psi_avg]]; on the one-UI map omega_l [fmt [expr {$omega / 1e9}]], psi_rad [fmt $psi]"
set omega_g [expr {$omega / 1e9}]

# The clock phase at the ideal data edge, modulo pi, from 2 phi_m.
proc phase_d {x fc lat pw} {
    global PI
    return [wrap [expr {$x / 2 - 2 * $PI * $fc * ($lat + $pw / 2) * 1e-12}] $PI]
}

# ---- parameter files ----------------------------------------------------------------------------
# params.txt: the macro's model (latency and pulse width of the front end, referred to the
# data pin); params_block.txt: the same with the block runs' own latency and pulse width, for
# the self-check against the block lock runs below, whose table holds at cs the T-F/F's
# frequency with the EX-OR cell at rest (deck inject). With one code both are flat; with -fr,
# params.txt's is flat at the frequency given.
if {$one_code eq ""} {
    set frall $frtab
    set frblock $frall
    dict set frblock $cs $frs
} else {
    set frblock [dict create 0 $frs 127 $frs]
    set frall [expr {$given_fr eq "" ? $frblock : [dict create 0 $given_fr 127 $given_fr]}]
}
proc write_params {path corner frall omega_g psi lat pw shift what} {
    set fh [open $path w]
    puts $fh "# phase model parameters, corner $corner: block runs of benches/model_params.tcl"
    puts $fh "# fingerprint: $::fingerprint"
    puts $fh "# fr: the T-F/F on ideal tails at the DAC's currents, EX-OR output at rest; omega_l, psi: EX-OR driving the tff"
    puts $fh "# latency_ps, pulse_ps: $what"
    foreach c [lsort -integer [dict keys $frall]] { puts $fh "fr $c [format %.2f [dict get $frall $c]]" }
    puts $fh "omega_l [format %.6g $omega_g]"
    puts $fh "psi_rad [format %.6g $psi]"
    puts $fh "latency_ps [format %.6g $lat]"
    puts $fh "pulse_ps [format %.6g $pw]"
    puts $fh "shift_mhz [format %.6g $shift]"
    close $fh
}
set pfile [file join $work params.txt]
set bfile [file join $work params_block.txt]
write_params $pfile $corner $frall $omega_g $psi $lat_pin $pw_pin $shift \
    "the macro's front end, from the data pin (deck front)"
write_params $bfile $corner $frblock $omega_g $psi $lat $pw $shift \
    "the EX-OR from ideal D and DD (deck inject)"

# ---- 5: the model with these parameters ---------------------------------------------------------
set vvp [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $root benches model_params model_tb.sv] \
                [file join $root model tanlock_model.sv] 2>@1} out]} {
    fail "model compile failed:\n$out"
}
set xmod [dict create]
foreach sgn $sgns {
    set f_b [dict get $fb $sgn]
    set log [file join $work model_$sgn.log]
    set rc [catch {exec vvp -n $vvp +params=$bfile +code=$cs +ui_ps=[expr {1e12 / $f_b}] \
                       +tdata_ps=[expr {$tdata * 1e12}] +twin_ps=[expr {[dict get $twin $sgn] * 1e12}] \
                       +tstop_ps=[expr {$tstop_lock * 1e12}] > $log 2>@1} err]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc || [regexp -line {(?i)fatal|error} $text]} { fail "model $sgn: vvp failed: $err, see $log" }
    set rises {}
    foreach {- t} [regexp -all -inline -line {^RISE ([0-9.eE+-]+)$} $text] { lappend rises [expr {$t * 1e-12}] }
    if {![regexp -line {^DONE (\d+)$} $text -> n] || $n != [llength $rises] || $n < $nwin} {
        fail "model $sgn: [llength $rises] rising edges in the window, no DONE line or too few"
    }
    lock_check "model $sgn" $rises [expr {$f_b / 2}] $tdata $lat $pw
    dict set xmod $sgn [locked_x $rises [expr {$f_b / 2}] $tdata $lat $pw]
}

# ---- figures ------------------------------------------------------------------------------------
foreach c [lsort -integer [dict keys $fr]] { puts "fr_code${c}_mhz = [format %.2f [dict get $fr $c]]" }
puts "code_inj = $cs"
puts "fr_inj_mhz = [format %.2f $frs]"
puts "latency_ps = [format %.3f $lat]"
puts "pulse_ps = [format %.3f $pw]"
puts "latency_pin_ps = [format %.3f $lat_pin]"
puts "pulse_pin_ps = [format %.3f $pw_pin]"
puts "shift_mhz = [format %.3f $shift]"
puts "omega_l = [format %.5g $omega_g]"
puts "psi_rad = [format %.5f $psi]"
foreach sgn $sgns {
    set fc [expr {[dict get $fb $sgn] / 2}]
    set pt [phase_d [dict get $xtr $sgn] $fc $lat $pw]
    set pm [phase_d [dict get $xmod $sgn] $fc $lat $pw]
    set gap [expr {[wrap [expr {$pm - $pt + $PI / 2}] $PI] - $PI / 2}]
    puts "bitrate_${sgn}_mbps = [format %.3f [expr {[dict get $fb $sgn] / 1e6}]]"
    puts "phase_tr_${sgn}_rad = [format %.4f $pt]"
    puts "phase_model_${sgn}_rad = [format %.4f $pm]"
    puts "phase_gap_${sgn}_rad = [format %.5f $gap]"
}
puts "note: ngspice core time [format %.1f $core_s] s; parameters in $pfile"
