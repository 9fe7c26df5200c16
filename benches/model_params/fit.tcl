set PI 3.14159265358979323846

# x modulo m, in [0, m).
proc wrap {x m} {
    set y [expr {fmod($x, $m)}]
    if {$y < 0} { set y [expr {$y + $m}] }
    return $y
}

# The phase model: d phi / dt = 2 pi (f_fr + shift s) - omega_l s sin(2 phi - psi), in
# seconds, hertz and radians.
# One UI of the model from phi0 at a data edge: linear at 2 pi f to the pulse (lat), through
# the pulse (pw) by the equation (RK4, 200 steps), then linear to the next edge (tb). Returns
# phi at the next edge and the time of the first clock crossing (phi through a multiple of
# pi) after the edge, -1 if none.
proc ui_map {phi0 om psi f fsh lat pw tb} {
    global PI
    set tau -1
    set w0 [expr {2 * $PI * $f}]
    set w1 [expr {2 * $PI * ($f + $fsh)}]
    set phi [expr {$phi0 + $w0 * $lat}]
    if {floor($phi / $PI) > floor($phi0 / $PI)} {
        set tau [expr {(floor($phi / $PI) * $PI - $phi0) / $w0}]
    }
    set n 200
    set h [expr {$pw / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set p0 $phi
        set k1 [expr {$w1 - $om * sin(2 * $p0 - $psi)}]
        set k2 [expr {$w1 - $om * sin(2 * ($p0 + $h / 2 * $k1) - $psi)}]
        set k3 [expr {$w1 - $om * sin(2 * ($p0 + $h / 2 * $k2) - $psi)}]
        set k4 [expr {$w1 - $om * sin(2 * ($p0 + $h * $k3) - $psi)}]
        set phi [expr {$p0 + $h / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
        if {$tau < 0 && floor($phi / $PI) > floor($p0 / $PI)} {
            set tau [expr {$lat + ($i + (floor($phi / $PI) * $PI - $p0) / ($phi - $p0)) * $h}]
        }
    }
    set p0 $phi
    set phi [expr {$p0 + $w0 * ($tb - $lat - $pw)}]
    if {$tau < 0 && floor($phi / $PI) > floor($p0 / $PI)} {
        set tau [expr {$lat + $pw + (floor($phi / $PI) * $PI - $p0) / $w0}]
    }
    return [list $phi $tau]
}

# 2 phi_m of the locked state: the stable fixed point of the one-UI map (locked, a UI returns
# phi0 + pi), by iteration.
proc map_x {om psi f fsh lat pw tb} {
    global PI
    set phi0 0.0
    set d 1.0
    for {set it 0} {$it < 5000} {incr it} {
        lassign [ui_map $phi0 $om $psi $f $fsh $lat $pw $tb] phi tau
        set next [wrap [expr {$phi - $PI}] [expr {2 * $PI}]]
        set d [expr {[wrap [expr {$next - $phi0 + $PI}] [expr {2 * $PI}]] - $PI}]
        set phi0 $next
        if {abs($d) < 1e-12} { break }
    }
    if {abs($d) >= 1e-9} { return -code error "the one-UI map did not settle" }
    lassign [ui_map $phi0 $om $psi $f $fsh $lat $pw $tb] phi tau
    if {$tau < 0} { return -code error "no clock crossing in the UI" }
    set fc [expr {1.0 / (2 * $tb)}]
    return [wrap [expr {4 * $PI * $fc * ($lat + $pw / 2 - $tau)}] [expr {2 * $PI}]]
}

# The fit. The readings are 2 phi_m, twice the clock phase at the middle of a pulse, modulo
# 2 pi, as the decks read them from the rising crossings of CKP - CKN:
# phi_m = phi + 2 pi f_c (latency + pulse / 2).
# xp, xm: 2 phi_m read with the clock delta above and below the centre, at bit rates
# fbp and fbm; frs, shift (Hz), lat, pw (s), delta (Hz). Returns a dict with omega (rad/s),
# psi (rad, in [-pi, pi)) and the averaged fit's omega_avg and psi_avg; an error when the
# readings allow no stable solution or Newton's method does not converge.
proc fit_injection {xp xm fbp fbm frs shift lat pw delta} {
    global PI
    # first fit, from the averaged equation
    #     2 pi (f_fr + shift <s> - f_b / 2) = omega_l <s> g sin(2 phi_m - psi),
    # <s> = pulse x f_b, g = sin(w) / w with w = 2 pi f_c pulse (sin averaged over the pulse,
    # through which phi advances by w)
    set dgap [wrap [expr {$xm - $xp}] [expr {2 * $PI}]]
    foreach sgn {p m} f_b [list $fbp $fbm] {
        set s_avg [expr {$pw * $f_b}]
        set w [expr {2 * $PI * $f_b / 2 * $pw}]
        set g [expr {sin($w) / $w}]
        set k$sgn [expr {2 * $PI * $delta / ($s_avg * $g)}]
    }
    set kmax [expr {max($kp, $km)}]
    set gapmax [expr {asin($kp / $kmax) + asin($km / $kmax)}]
    if {$dgap <= 0 || $dgap >= $gapmax} {
        return -code error "2 phi_m at -delta less that at +delta is [format %.6g $dgap] rad, outside (0, [format %.6g $gapmax]): no stable solution (a sign error, or not locked)"
    }
    # the gap asin(kp/om) + asin(km/om) falls as om rises: bisection
    set lo $kmax
    set hi [expr {$kmax * 1e6}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {asin($kp / $mid) + asin($km / $mid) > $dgap} { set lo $mid } else { set hi $mid }
    }
    set omega [expr {($lo + $hi) / 2}]
    set psi [expr {[wrap [expr {$xp + asin($kp / $omega) + $PI}] [expr {2 * $PI}]] - $PI}]
    set omega_avg $omega
    set psi_avg $psi

    # refined by Newton's method on the model's own equation over one UI (ui_map): omega_l x
    # pulse near 0.4 rad leaves phi far from linear through a pulse, and the averaged fit
    # alone sat 0.1 rad off the transistors at tt
    set conv 0
    for {set it 0} {$it < 30} {incr it} {
        set r0 [fit_resid $omega $psi $xp $xm $fbp $fbm $frs $shift $lat $pw]
        if {max(abs([lindex $r0 0]), abs([lindex $r0 1])) < 1e-7} { set conv 1; break }
        set dom [expr {$omega * 1e-4}]
        set dps 1e-4
        set ro [fit_resid [expr {$omega + $dom}] $psi $xp $xm $fbp $fbm $frs $shift $lat $pw]
        set rp [fit_resid $omega [expr {$psi + $dps}] $xp $xm $fbp $fbm $frs $shift $lat $pw]
        set a11 [expr {([lindex $ro 0] - [lindex $r0 0]) / $dom}]
        set a21 [expr {([lindex $ro 1] - [lindex $r0 1]) / $dom}]
        set a12 [expr {([lindex $rp 0] - [lindex $r0 0]) / $dps}]
        set a22 [expr {([lindex $rp 1] - [lindex $r0 1]) / $dps}]
        set det [expr {$a11 * $a22 - $a12 * $a21}]
        if {$det == 0} { return -code error "refinement: singular Jacobian" }
        set dom_n [expr {-($a22 * [lindex $r0 0] - $a12 * [lindex $r0 1]) / $det}]
        set dps_n [expr {-(-$a21 * [lindex $r0 0] + $a11 * [lindex $r0 1]) / $det}]
        # damped: at most 30 % in omega_l and 0.3 rad in psi a step
        set lim [expr {0.3 * $omega}]
        if {abs($dom_n) > $lim} {
            set sc [expr {$lim / abs($dom_n)}]
            set dom_n [expr {$dom_n * $sc}]; set dps_n [expr {$dps_n * $sc}]
        }
        if {abs($dps_n) > 0.3} {
            set sc [expr {0.3 / abs($dps_n)}]
            set dom_n [expr {$dom_n * $sc}]; set dps_n [expr {$dps_n * $sc}]
        }
        set omega [expr {$omega + $dom_n}]
        set psi [expr {[wrap [expr {$psi + $dps_n + $PI}] [expr {2 * $PI}]] - $PI}]
        if {$omega <= 0} { return -code error "refinement: omega_l went negative" }
    }
    if {!$conv} { return -code error "refinement: no convergence in 30 Newton steps" }
    return [dict create omega $omega psi $psi omega_avg $omega_avg psi_avg $psi_avg]
}

# Residuals of the one-UI map against both readings, each wrapped to (-pi, pi].
proc fit_resid {om psi xp xm fbp fbm frs shift lat pw} {
    global PI
    set r {}
    foreach f_b [list $fbp $fbm] x_read [list $xp $xm] {
        set x [map_x $om $psi $frs $shift $lat $pw [expr {1.0 / $f_b}]]
        lappend r [expr {[wrap [expr {$x - $x_read + $PI}] [expr {2 * $PI}]] - $PI}]
    }
    return $r
}
