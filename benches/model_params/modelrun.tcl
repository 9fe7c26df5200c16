# "name = number" lines of a lockfig run as a dict; a value that is not a number fails.
proc lockfig_figures {text} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {![string is double -strict $v]} { error "lockfig printed $k = $v" }
        dict set d $k $v
    }
    return $d
}

# The model (model/tanlock_model.sv in benches/model_params/model_tb.sv) with the parameters
# of file pfile (par: its read_params dict) at code, its own free-running frequency there
# fr_m (fr_interp), the bit rate 2 (fr_m + detune_mhz), the PRBS7 transitions of
# tests/cases/prbs7.spice from tdata, run to tend (seconds). Its clock edges are written into
# folder mdir as a clock waveform (lock_ck.txt, -1 / +1 with each edge 0.02 ps wide so that a
# linear crossing lands on the edge's time) with lock_par.txt, and benches/lockfig.tcl reads
# them with the model's UI. Returns a dict: fr_mhz, ui_ps, period_err_pct, phase_drift_ui,
# mean_phase_ui.
proc model_lock {root pfile par code detune tdata tend mdir} {
    set frm [fr_interp [dict get $par fr] $code]
    set uim [expr {1.0 / (2 * ($frm + $detune) * 1e6)}]
    file mkdir $mdir
    set efile [file join $mdir edges.txt]
    set ks [prbs_edges [file join $root tests cases prbs7.spice]]
    set fh [open $efile w]; puts $fh [join $ks \n]; close $fh
    set vvp [file join $mdir model_tb.vvp]
    if {![file exists $vvp]} {
        if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $root benches model_params model_tb.sv] \
                        [file join $root model tanlock_model.sv] 2>@1} out]} {
            error "model compile failed:\n$out"
        }
    }
    # from 160 clock cycles before the window's end (the window is the last 128)
    set twin [expr {$tend - 160 * 2 * $uim}]
    set tstop [expr {$tend + 4 * $uim}]
    set mlog [file join $mdir model.log]
    set rc [catch {exec vvp -n $vvp +params=$pfile +code=$code +ui_ps=[expr {$uim * 1e12}] \
                       +tdata_ps=[expr {$tdata * 1e12}] +twin_ps=[expr {$twin * 1e12}] \
                       +tstop_ps=[expr {$tstop * 1e12}] +edges=$efile > $mlog 2>@1} err]
    set fh [open $mlog]; set mtext [read $fh]; close $fh
    if {$rc || [regexp -line {(?i)fatal|error} $mtext]} { error "vvp failed ($err), see $mlog" }
    if {![regexp -line {^DONE (\d+)$} $mtext -> nr]} { error "no DONE line in $mlog" }
    set edges {}
    foreach {- kind t} [regexp -all -inline -line {^(RISE|FALL) ([0-9.eE+-]+)$} $mtext] {
        lappend edges [list [expr {$t * 1e-12}] [expr {$kind eq "RISE" ? 1 : -1}]]
    }
    set nrise [llength [lsearch -all -index 1 -exact $edges 1]]
    if {$nrise != $nr || $nrise < 129} { error "$nrise rising edges read, DONE says $nr, 129 at least wanted" }
    set fh [open [file join $mdir lock_ck.txt] w]
    puts $fh [format "%.6e %d" $twin [expr {-[lindex $edges 0 1]}]]
    foreach e $edges {
        lassign $e t s
        puts $fh [format "%.9e %d" [expr {$t - 0.01e-12}] [expr {-$s}]]
        puts $fh [format "%.9e %d" [expr {$t + 0.01e-12}] $s]
    }
    puts $fh [format "%.6e %d" $tstop [lindex $edges end 1]]
    close $fh
    set fh [open [file join $mdir lock_par.txt] w]
    puts $fh [format "0 %.10e\n1 %.10e\n2 %.10e" $uim $tdata $tend]
    close $fh
    if {[catch {exec tclsh [file join $root benches lockfig.tcl] $mdir 2>@1} out]} {
        error "lockfig failed on the model's clock: $out"
    }
    set md [lockfig_figures $out]
    foreach k {period_err_pct phase_drift_ui mean_phase_ui} {
        if {![dict exists $md $k]} { error "lockfig printed no $k for the model" }
    }
    return [dict create fr_mhz $frm ui_ps [expr {$uim * 1e12}] period_err_pct [dict get $md period_err_pct] \
                phase_drift_ui [dict get $md phase_drift_ui] mean_phase_ui [dict get $md mean_phase_ui]]
}

# The spread of clock phases (UI) modulo 1 UI: the largest circular distance, modulo 1 UI,
# of any of them from their circular mean (so 0.98 and 0.02 lie 0.02 apart, and two lock
# states 1 UI apart count as one). An empty list fails.
proc spread_mod1 {phs} {
    if {![llength $phs]} { error "no phases" }
    set pi [expr {acos(-1)}]
    set sx 0.0; set sy 0.0
    foreach p $phs { set sx [expr {$sx + cos(2*$pi*$p)}]; set sy [expr {$sy + sin(2*$pi*$p)}] }
    set m [expr {atan2($sy, $sx) / (2*$pi)}]
    set w 0.0
    foreach p $phs {
        set d [expr {$p - $m}]
        set d [expr {abs($d - round($d))}]
        if {$d > $w} { set w $d }
    }
    return $w
}

# Bisection with a fixed count of steps between a locked detuning `in` and an unlocked one
# `out` (either sign, either order of magnitude): pred is a command prefix called with a
# detuning, returning 1 (locked) or 0. Returns {last_locked first_unlocked}.
proc bisect {pred in out steps} {
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($in + $out) / 2.0}]
        set v [{*}$pred $mid]
        if {$v ne "0" && $v ne "1"} { error "predicate gave \"$v\" at $mid" }
        if {$v} { set in $mid } else { set out $mid }
    }
    return [list $in $out]
}

# One edge: checks that `out` is unlocked and `in` locked (if `in` is not, 0 must be, and the
# search runs between 0 and `in`), then bisects. Returns {last_locked first_unlocked}.
proc edge_search {pred in out steps} {
    if {[{*}$pred $out]} { error "locked at $out MHz: the range reaches past the search" }
    if {![{*}$pred $in]} {
        if {![{*}$pred 0.0]} { error "not locked at 0 MHz detuning" }
        set out $in
        set in 0.0
    }
    return [bisect $pred $in $out $steps]
}

# Figures of the two edges (MHz, detunings from fr_idle): half-range, centre shift and the
# budget of design review R18, halfrange - 2 (40 + |centre|).
proc range_figures {hi lo} {
    if {!($hi > $lo)} { error "upper edge $hi MHz not above lower edge $lo MHz" }
    set half [expr {($hi - $lo) / 2.0}]
    set centre [expr {($hi + $lo) / 2.0}]
    return [dict create halfrange $half centre $centre \
                budget [expr {$half - 2.0 * (40.0 + abs($centre))}]]
}

# The model's PRBS7 lock edges at a code (detunings from its own f_fr there, MHz): each by
# edge_search from +-40 MHz (locked) towards +-400 MHz (unlocked) in `steps` bisection steps,
# locked meaning the specification's criteria over the window (period error <= 0.1 %, drift
# < 0.05 UI). Returns range_figures of the last locked detunings, with hi and lo added.
proc model_locked {root pfile par code tdata tend mdir d} {
    set md [model_lock $root $pfile $par $code $d $tdata $tend $mdir]
    expr {[dict get $md period_err_pct] <= 0.1 && [dict get $md phase_drift_ui] < 0.05}
}
proc model_range {root pfile par code tdata tend mdir steps} {
    set pred [list model_locked $root $pfile $par $code $tdata $tend $mdir]
    set hi [lindex [edge_search $pred 40.0 400.0 $steps] 0]
    set lo [lindex [edge_search $pred -40.0 -400.0 $steps] 0]
    set r [range_figures $hi $lo]
    dict set r hi $hi
    dict set r lo $lo
    return $r
}

# The code that bench detune's trim search reached at a corner in a sign-off run folder
# (RUN/detune/CORNER_detune_mhz_40/run.log, "trim: final code C ... ok 1"), and that run's
# t_data and t_end (lock_par.txt): a dict code, tdata, tend. Missing or garbled files fail.
proc detune_run_code {run corner} {
    set rdir [file join $run detune ${corner}_detune_mhz_40]
    set log [file join $rdir run.log]
    if {![file readable $log]} { error "missing $log" }
    set fh [open $log]; set text [read $fh]; close $fh
    if {![regexp -line {^trim: final code (\d+) f_mhz \S+ step_mhz \S+ ok 1$} $text -> code]} {
        error "$log: no trim line with a final code"
    }
    set par [file join $rdir lock_par.txt]
    if {![file readable $par]} { error "missing $par" }
    set fh [open $par]; set pv [regexp -all -inline {\S+} [read $fh]]; close $fh
    if {[llength $pv] != 6 || ![string is double -strict [lindex $pv 3]] || ![string is double -strict [lindex $pv 5]]} {
        error "$par: 3 lines of index and value wanted"
    }
    return [dict create code $code tdata [lindex $pv 3] tend [lindex $pv 5]]
}

# A committed parameter file (model/params/NAME.txt) read, and refused unless its fingerprint
# is fp, that of the project's files now (params_fingerprint).
proc checked_params {root name fp} {
    set pfile [file join $root model params $name.txt]
    set p [read_params $pfile]
    if {[dict get $p fingerprint] ne $fp} {
        error "$pfile was made from other sources (fingerprint [dict get $p fingerprint], now $fp): run make model_params"
    }
    return $p
}

# Parameter dicts (read_params' form) at a few temperatures, tp: temperature -> dict, each
# with a one-entry fr {0 F} (f_fr at the code in question); the dict at temp, every value
# linear in temperature between the two nearest given (none outside the given span).
proc temp_interp {tp temp} {
    set ts [lsort -real [dict keys $tp]]
    if {[llength $ts] < 2} { error "two temperatures at least wanted: $ts" }
    if {$temp < [lindex $ts 0] || $temp > [lindex $ts end]} { error "$temp C outside [lindex $ts 0]..[lindex $ts end] C" }
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$temp <= $t1} break
    }
    set t0 [lindex $ts [expr {$i - 1}]]
    set a [expr {($temp - $t0) / double($t1 - $t0)}]
    set p0 [dict get $tp $t0]; set p1 [dict get $tp $t1]
    set out [dict create]
    foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} {
        foreach p [list $p0 $p1] { if {![dict exists $p $k]} { error "no $k" } }
        dict set out $k [expr {[dict get $p0 $k] + $a * ([dict get $p1 $k] - [dict get $p0 $k])}]
    }
    foreach p [list $p0 $p1] {
        if {[dict keys [dict get $p fr]] ne "0"} { error "fr must hold one entry, code 0 (f_fr at the code in question)" }
    }
    set f0 [dict get $p0 fr 0]; set f1 [dict get $p1 fr 0]
    dict set out fr [dict create 0 [expr {$f0 + $a * ($f1 - $f0)}]]
    return $out
}

# A parameter file whose table is flat at f_fr (p's fr entry 0): a model run at one code.
proc write_flat_params {path p what} {
    set f [dict get $p fr 0]
    set fh [open $path w]
    puts $fh "# phase model parameters: $what"
    puts $fh "# fr: flat, the model runs at one code alone"
    puts $fh [format "fr 0 %.2f\nfr 127 %.2f" $f $f]
    foreach k {omega_l psi_rad latency_ps pulse_ps shift_mhz} { puts $fh "$k [format %.6g [dict get $p $k]]" }
    close $fh
}

# The temperature stretch at one temperature: the model (parameter file pfile, read as par)
# at code, its PRBS7 lock edges in detuning from its own f_fr there (model_range, 7 steps,
# 2.8 MHz), the margin = half-range - |f_fr - 4899.5 MHz|, and the fixed bit rate's detuning
# from f_fr against the nearer edge (edge_margin, which counts the centre shift). A dict:
# margin, edge_margin, line (a readable summary).
proc templock_at {root pfile par code mdir} {
    set frt [fr_interp [dict get $par fr] $code]
    set r [model_range $root $pfile $par $code 5e-9 45e-9 $mdir 7]
    set m [expr {[dict get $r halfrange] - abs($frt - 4899.5)}]
    set d [expr {4899.5 - $frt}]
    set me [expr {min([dict get $r hi] - $d, $d - [dict get $r lo])}]
    set line [format "code %d f_fr %.1f MHz (offset %+.1f), edges %+.1f / %+.1f MHz, half-range %.1f, centre %+.1f, margin %.1f MHz (to the nearer edge %.1f)" \
                  $code $frt [expr {$frt - 4899.5}] [dict get $r lo] [dict get $r hi] \
                  [dict get $r halfrange] [dict get $r centre] $m $me]
    return [dict create margin $m edge_margin $me line $line]
}

# The model (parameter file pfile, read as par) locked at code and detune (model_lock), and its
# error against a transistor run's mean clock phase tr_ui: the distance modulo 1 UI (the two
# lock states lie 1 UI apart). model_lock's dict with err added: "" when the model is not
# locked by the window (period error over 0.1 % or drift 0.05 UI or more).
proc model_against {root pfile par code detune tdata tend mdir tr_ui} {
    set md [model_lock $root $pfile $par $code $detune $tdata $tend $mdir]
    if {[dict get $md period_err_pct] > 0.1 || [dict get $md phase_drift_ui] >= 0.05} {
        dict set md err ""
    } else {
        dict set md err [phase_err_mod1 [dict get $md mean_phase_ui] $tr_ui]
    }
    return $md
}

# |a - b| modulo 1 UI: the distance to the nearest whole UI.
proc phase_err_mod1 {a b} {
    set d [expr {$a - $b}]
    return [expr {abs($d - round($d))}]
}
