#!/usr/bin/env tclsh
# Bench model_params: the phase model's parameters from block runs at one corner (phase model
# rules; Tanlock architecture, section Injection and locking). The T-F/F with ideal tails as
# the DAC's share law sets them, and the EX-OR driving its injection pair, in six short
# ngspice transients, then the phase model in Icarus as a self-check:
#
#   1 table   tff alone at codes 0, 32, 64, 96, 127, EX-OR output at rest (ideal levels):
#             fr CODE MHZ, 16 cycles after 2 ns
#   2 inject  at the code cs whose interpolated table frequency lies nearest 4899.5 MHz, the
#             EX-OR cell driving the tff: two data edges, then rest (latency_ps, pulse_ps and
#             fr at cs); and a copy with the EX-OR held in its pulse state (shift_mhz)
#   3, 4 lock 1010 data (a pulse every UI) with the clock Delta = 30 MHz above and below the
#             centre fr(cs) + shift x pulse x bit rate: the locked clock phase at both gives
#             omega_l and psi_rad
#   2b front  the macro's front end (input buffer, delay cell, EX-OR driving the tff) from the
#             whole-chain benches' PRBS7 source at 40 mVpp: latency and pulse width referred
#             to the data pin (latency_pin_ps, pulse_pin_ps), the ones params.txt carries
#   5 check   as 3 at 3 Delta, a detuning that the fit does not see
#   6 model   the phase model with these parameters (the block's latency and pulse width), the same data and bit rates: its locked
#             phases against the transistors' (at +-Delta a test of units and signs, at
#             3 Delta of the fit itself)
#
# Definitions (the model's: s = 1 for pulse_ps from latency_ps after each data transition):
#   latency_ps  the ideal data edge (the zero crossing of D, the EX-OR's undelayed input) to
#               the rising zero crossing of the EX-OR output E = OUTP - OUTN (pulse start)
#   pulse_ps    E's rising to falling zero crossing
#   shift_mhz   tff frequency with E held in its pulse state less that with E at rest
#   phase       the clock phase phi in radians, 2 pi a clock period, 0 at the rising zero
#               crossing of CKP - CKN (the model's rising ck edge), taken at the ideal data
#               edge, modulo pi (the two lock states are pi apart)
#   omega_l, psi_rad  from the averaged equation, with the pulse middle's phase
#               phi_m = phi + 2 pi f_c (latency + pulse / 2) and <s> = pulse x bit rate:
#                   2 pi (fr + shift <s> - f_b / 2) = omega_l <s> g sin(2 phi_m - psi)
#               g = sin(w) / w, w = 2 pi f_c pulse: sin(2 phi - psi) averaged over the pulse,
#               through which phi advances by w. The stable state has cos(2 phi_m - psi) > 0,
#               so 2 phi_m at -Delta lies ahead of that at +Delta by asin(k-/omega_l) +
#               asin(k+/omega_l), k = 2 pi Delta / (<s> g): that gap gives omega_l, then psi.
#               This first fit is then refined on the model's equation itself over one UI
#               (see "refined" below), which matches both phases exactly.
#
# Prints "name = number" lines (fr at the codes, code_inj, latency_ps, pulse_ps, shift_mhz,
# omega_l in 1e9 rad/s, psi_rad, the transistor and model phases at +-Delta and 3 Delta and
# their gaps) and writes $SIGNOFF_DIR/params.txt in the model's format (+params=FILE), the
# macro's model, and params_block.txt, the self-check's. `make model_params` runs this at each
# corner (signoff/model_params.toml) and commits params.txt as model/params/CORNER.txt. A failed
# simulation, a missing measure, an unparsed value, a run that is not locked, or no solution
# for omega_l exits non-zero.
#
# Run as a command bench of signoff: $SIGNOFF_HEADER holds the corner's models and
# parameters, $SIGNOFF_NETLIST every leaf that the bench entry's cell lists (tff, xor, bias,
# inbuf, delay), the drawn tff and xor extracted.

proc fail {msg} {
    puts stderr "model_params: $msg"
    exit 1
}

set root [pwd]
# PI, wrap, and the injection fit
source [file join $root benches model_params fit.tcl]
# fr_interp, prbs_edges, front_pulses
source [file join $root benches model_params params.tcl]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set (run it from signoff)" }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
file mkdir $work
foreach tool {ngspice iverilog vvp /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
# what the parameters are made from (params_sources), before anything runs
if {[catch {params_fingerprint $root} fingerprint]} { fail $fingerprint }
set fh [open $env(SIGNOFF_NETLIST)]; set nltext [read $fh]; close $fh
set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
foreach c {tff xor bias inbuf delay} {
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
set tstop_lock 40e-9    ;# lock runs: 40 ns; lock_check fails a run not settled by its window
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
set supplies {VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}
VINJ injen 0 {vddd}
}
set biascell {IIREF 0 iref 100u
Xbias vcc 0 iref vbnb vbhb bias
EVBN vbn 0 vbnb 0 1
EVBH vbh 0 vbhb 0 1
}

# 16 clock cycles from td: frequency in MHz as variable f$tag.
proc freq_meas {tag td} {
    return "let dk$tag = v(ckp$tag) - v(ckn$tag)\nmeas tran a$tag when dk$tag=0 rise=1 td=$td\nmeas tran b$tag when dk$tag=0 rise=17 td=$td\nlet f$tag = 16/(b$tag - a$tag)/1e6\n"
}

proc fmt {x} { return [format %.6g $x] }

# ---- 1: frequency table ----------------------------------------------------------------------
# One deck a code, each with one T-F/F copy: with the five copies in one deck the operating
# point failed at some temperatures (tt at 15 C, and at 45-55 C with more Newton iterations),
# while each copy alone solved (doc/failures.md).
set fr [dict create]
foreach c $codes {
    set body "$supplies$biascell"
    # EX-OR output at rest, ideal levels as bench tff_fr: INN high, so TINJ flows into the
    # slave's read tail; 0.2 V apart so that the off injection device keeps about 50 nA
    append body "VINP inp 0 {vdd - 1.05}\nVINN inn 0 {vdd - 0.85}\n"
    append body [tff_copy $c $c inp inn]
    # 2 ns to settle, then 16 cycles: 8 ns covers down to 2.7 GHz
    append body ".control\nset num_threads=1\nsave ckp$c ckn$c vbn vbh\ntran 1p 8n\n[freq_meas $c 2n]"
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
set common "$supplies[fixedbias $vbn $vbh]"

# The code whose interpolated frequency (linear between the listed codes, as the model
# interpolates: fr_interp; the share a is linear in the code) lies nearest the target.
set cs -1
set best 1e99
for {set c 0} {$c < 128} {incr c} {
    set e [expr {abs([fr_interp $fr $c] - $target)}]
    if {$e < $best} { set best $e; set cs $c }
}
if {$best > 60.0} {
    fail "no code within 60 MHz of $target MHz (nearest: code $cs at [fmt [fr_interp $fr $cs]] MHz)"
}

# ---- 2: latency, pulse width, frequencies at rest and in the pulse state at code cs ----------
set t1 0.6e-9
set t2 1.4e-9
set body $common
# copy r: a rising data edge at t1 and a falling one at t2, DD 0.5 UI later, then at rest
set ta [expr {$t1 - $tedge / 2}]
set tb [expr {$t2 - $tedge / 2}]
set pwl_d "PWL(0 -1 $ta -1 [expr {$ta + $tedge}] 1 $tb 1 [expr {$tb + $tedge}] -1)"
set pwl_dd "PWL(0 -1 [expr {$ta + $tsk}] -1 [expr {$ta + $tsk + $tedge}] 1 [expr {$tb + $tsk}] 1 [expr {$tb + $tsk + $tedge}] -1)"
append body [xor_copy r $pwl_d $pwl_dd] [tff_copy r $cs epr enr]
# copy p: D high, DD low: the EX-OR held in its pulse state
append body [xor_copy p "DC 1" "DC -1"] [tff_copy p $cs epp enp]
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
append body ".control\nset num_threads=1\nsave dr epr enr ckpr cknr ckpp cknp\ntran 1p 7n\n$ctl.endc\n"
set r2 [run_deck inject $body]
need $r2 inject {x_lat x_pw x_pwr x_pwf x_fr x_fp x_sh x_ep}
set lat [dict get $r2 x_lat]
set pw [dict get $r2 x_pw]
set frs [dict get $r2 x_fr]
set shift [dict get $r2 x_sh]
if {$pw < 10 || $pw > 100} { fail "inject: pulse width $pw ps out of any sense" }
if {$lat < 0 || $lat > 100} { fail "inject: latency $lat ps out of any sense" }
puts "note: code $cs: pulse [fmt [dict get $r2 x_pwr]] ps (rising D), [fmt [dict get $r2 x_pwf]] ps (falling D); E at rest [fmt [dict get $r2 x_ep]] V; fr $frs MHz here against [fmt [fr_interp $fr $cs]] MHz interpolated"

# ---- 2b: the macro's front end: data pin to EX-OR output -----------------------------------------
# The input buffer, the delay cell and the EX-OR as spice/tanlock.spice wires them (wire
# capacitors too), the EX-OR driving a tff copy at code cs, from the whole-chain benches' PRBS7
# source (tests/cases/prbs7.spice: 50 ohm a side, 50 ps edges centred on tdata + K UI) at
# 40 mVpp and 9.799 Gb/s. latency_pin: each transition's centre to its E pulse's rising zero
# crossing; pulse_pin: that pulse's width; means over the transitions from 4 UI to 60 UI after
# data start (front_pulses). These are the macro's latency and pulse width, referred to the
# data pin as the clock phase of the Tanlock specification is (section Definitions); the
# block runs' latency_ps and pulse_ps (ideal D and DD at the EX-OR) serve the fit only.
set ui0 [expr {1.0 / ($target * 2e6)}]
set body $common
append body ".include [file join $root tests cases prbs7.spice]\n"
append body "Xsrc dinp dinn prbs7_src ui=$ui0 tdata=$tdata vin_pp=0.04 vcc={vdd}\n"
append body "Xin vcc 0 dinp dinn dp dn vbn vbh inbuf\n"
append body "Xdel vcc 0 dp dn ddp ddn vbn vbh delay\n"
append body "Xxf vcc vddd 0 ddp ddn dp dn epf enf injen vbn vbh xor\n"
append body "CwDP dp 0 10f\nCwDN dn 0 10f\nCwDDP ddp 0 8f\nCwDDN ddn 0 8f\nCwEP epf 0 8f\nCwEN enf 0 8f\n"
append body [tff_copy f $cs epf enf]
# gmin 1e-11 against the sign-off's 1e-10: with 1e-10 this deck's operating point gave NaN
# at tt and 75 C alone of 0-85 C (doc/failures.md); 1e-11 perturbs the junctions less.
append body ".option gmin=1e-11\n"
set tfront [expr {$tdata + 64 * $ui0}]
set efile [file join $work front_e.txt]
append body ".control\nset num_threads=1\nsave epf enf\ntran 1p $tfront\n"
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
                [expr {$tdata + 4 * $ui0}] [expr {$tdata + 60 * $ui0}]} fp]} {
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
foreach sgn {plus minus check} d [list $delta [expr {-$delta}] [expr {3 * $delta}]] {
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
    append body [xor_copy l $pd $pdd] [tff_copy l $cs epl enl]
    set ctl "let dk = v(ckpl) - v(cknl)\nlet ve = v(epl) - v(enl)\n"
    for {set i 1} {$i <= $nwin} {incr i} {
        append ctl "meas tran r$i when dk=0 rise=$i td=$tw\necho \"rise$i = \$&r$i\"\n"
    }
    # the EX-OR pulse in the window (in-run latency, against the data edge before it)
    append ctl "meas tran ea when ve=0 rise=1 td=$tw\nmeas tran eb when ve=0 fall=1 td=$tw\n"
    append ctl "meas tran ec when ve=0 fall=2 td=$tw\n"
    append ctl "echo \"erise = \$&ea\"\necho \"efall = \$&eb\"\necho \"efall2 = \$&ec\"\n"
    append body ".control\nset num_threads=1\nsave ckpl cknl epl enl\ntran 1p $tstop_lock\n$ctl.endc\n"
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
# the self-check against the block lock runs below.
set frall $fr
dict set frall $cs $frs
proc write_params {path corner frall omega_g psi lat pw shift what} {
    set fh [open $path w]
    puts $fh "# phase model parameters, corner $corner: block runs of benches/model_params.tcl"
    puts $fh "# fingerprint: $::fingerprint"
    puts $fh "# fr: tff with ideal tails, EX-OR output at rest; omega_l, psi: EX-OR driving the tff"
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
write_params $bfile $corner $frall $omega_g $psi $lat $pw $shift \
    "the EX-OR from ideal D and DD (deck inject)"

# ---- 5: the model with these parameters ---------------------------------------------------------
set vvp [file join $work model_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $root benches model_params model_tb.sv] \
                [file join $root model tanlock_model.sv] 2>@1} out]} {
    fail "model compile failed:\n$out"
}
set xmod [dict create]
foreach sgn {plus minus check} {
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
foreach c $codes { puts "fr_code${c}_mhz = [format %.2f [dict get $fr $c]]" }
puts "code_inj = $cs"
puts "fr_inj_mhz = [format %.2f $frs]"
puts "latency_ps = [format %.3f $lat]"
puts "pulse_ps = [format %.3f $pw]"
puts "latency_pin_ps = [format %.3f $lat_pin]"
puts "pulse_pin_ps = [format %.3f $pw_pin]"
puts "shift_mhz = [format %.3f $shift]"
puts "omega_l = [format %.5g $omega_g]"
puts "psi_rad = [format %.5f $psi]"
foreach sgn {plus minus check} {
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
