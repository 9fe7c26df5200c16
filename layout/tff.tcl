# Sizes that the schematic may change (design review R14): timing MIM side, load rppd.
set cap_side 9.9 ;# CM1 CM2 CS1 CS2 cap_cmim w = l (um)
set res_l 1.66     ;# RM1 RM2 RS1 RS2 rppd l (um)
set res_w 2.0      ;# rppd w (um)
set cb_side 14.0   ;# CB cap_cmim w = l (um)
set out [expr {[info exists ::env(TFF_OUT)] ? $::env(TFF_OUT) : "build/layout"}]

# Floor plan (um). Two pair rows, master above y = 0 and slave its mirror below; their bases
# meet in one channel at y = 0 that carries the four timing nets MP MN SN SP.
set P 5.8          ;# npn13G2 slot pitch: neighbours share one side of their Activ/pSD rings (as xor)
set yR 5.2         ;# pair row centre (emitter), master +, slave -
# 16 slots a row (R20): dummy, followers A B B A, hold and read pairs A B B A nested about x = 0
# (every pair's centroid there), the injection pair's two units, dummy
proc sx {k} { global P; expr {($k - 8.5) * $P} }
proc cx {k} { global P; expr {($k - 3.5) * $P} }   ;# cascode row, slots 2..5

file mkdir $out
file delete -force $out/tff.mag
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load tff
snap internal

# ---- drawing helpers: s = +1 draws the master, -1 mirrors it in y for the slave -----------
set s 1
proc R {l x1 y1 x2 y2} {
    global s
    set ya [expr {$s * $y1}]; set yb [expr {$s * $y2}]
    box [expr {min($x1,$x2)}]um [expr {min($ya,$yb)}]um [expr {max($x1,$x2)}]um [expr {max($ya,$yb)}]um
    paint $l
}
proc V {l x y {w 0.3} {h 0.3}} { R $l [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
proc L {name l x y {port 0}} {
    global s
    box [expr {$x}]um [expr {$s*$y}]um [expr {$x}]um [expr {$s*$y}]um
    label $name c $l
    if {$port} { port make }
}
# npn13G2 from the kit's GDS, emitter centre at (x, s*y); 'v' turns the collector down
proc Q {name x y flip} {
    global s
    set o [expr {($flip ^ ($s < 0)) ? "v" : "0"}]
    getcell npn13G2 $o child 0 0 parent ${x}um [expr {$s*$y}]um
    identify $name
}
# substrate ties (the kit cell's ring has no contacts): a contact strip on each side of the ring
# of slots k0..k1 at y, where neighbours share the side
proc ties {slot k0 k1 y flip} {
    global P
    set ya [expr {$flip ? $y - 3.45 : $y - 3.0}]; set yb [expr {$flip ? $y + 3.0 : $y + 3.45}]
    for {set k $k0} {$k <= $k1 + 1} {incr k} {
        set xb [expr {[$slot $k] - $P/2}]
        R psc [expr {$xb-0.08}] $ya [expr {$xb+0.08}] $yb
        R m1 [expr {$xb-0.2}] [expr {$ya-0.1}] [expr {$xb+0.2}] [expr {$yb+0.1}]
    }
}
# device pins, local: E plate (M2) at 0, B bar y -1.14, C bar y +1.13 (signs follow the flip)
proc base_stub {x y flip xo yt} {
    set d [expr {$flip ? 1.14 : -1.14}]
    set yb [expr {$y + $d}]
    R m1 [expr {$x+$xo-0.15}] $yb [expr {$x+$xo+0.15}] [expr {$yt + ($yt > $yb ? 0.15 : -0.15)}]
    V via1 [expr {$x+$xo}] $yt
}
proc coll_via {x y flip {xo 0}} {
    set yc [expr {$flip ? $y - 1.13 : $y + 1.13}]
    V via1 [expr {$x+$xo}] $yc 0.4 0.24
    return $yc
}
proc emit_riser {x y xo yt} {
    V via2 [expr {$x+$xo}] $y
    R m3 [expr {$x+$xo-0.15}] $y [expr {$x+$xo+0.15}] $yt
}
# Metal2 riser from y0 up to a Metal3 track at yt
proc riser {x y0 yt} {
    R m2 [expr {$x-0.15}] $y0 [expr {$x+0.15}] $yt
    V via2 $x $yt
}
# two tracks on layer l at ya and yb from xa to xb that change places at each x in ts, so that
# both nets have the same length beside the same neighbours: at a twist the net leaving ya
# jumps on layer hl (via2), the other jogs on layer jl (via jv), which may cross a third track
# lying between ya and yb
proc twisted {l hl ya yb xa ts xb {jl ""} {jv ""}} {
    set xs [concat $xa $ts $xb]
    set n [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]; set x2 [lindex $xs [expr {$i+1}]]
        set last [expr {$i == $n - 1}]
        R $l [expr {$x1-0.15}] [expr {$ya-0.15}] [expr {$last ? $x2+0.15 : $x2-0.7}] [expr {$ya+0.15}]
        R $l [expr {$i == 0 ? $x1-0.15 : $x1+0.7}] [expr {$yb-0.15}] [expr {$x2+0.15}] [expr {$yb+0.15}]
    }
    foreach t $ts {
        if {$jl eq ""} {
            R $l [expr {$t-0.15}] [expr {min($ya,$yb)-0.15}] [expr {$t+0.15}] [expr {max($ya,$yb)+0.15}]
        } else {
            R $jl [expr {$t-0.15}] [expr {min($ya,$yb)-0.15}] [expr {$t+0.15}] [expr {max($ya,$yb)+0.15}]
            V $jv $t $ya; V $jv $t $yb
        }
        V via2 [expr {$t-0.7}] $ya
        R $hl [expr {$t-0.85}] [expr {min($ya,$yb)-0.15}] [expr {$t-0.55}] [expr {max($ya,$yb)+0.15}]
        R $hl [expr {$t-0.85}] [expr {$yb-0.15}] [expr {$t+0.85}] [expr {$yb+0.15}]
        V via2 [expr {$t+0.7}] $yb
    }
}
# sg13_hv_nmos from the generator, centre (x, y): sources and drains are Metal2 strips 1.38 um
# apart (drain first); drains strapped on Metal3 at yd, sources at ys (down to the Metal4 VSS
# there when vss is set); the gate bar at y + 5.22 rises on Metal2 to the VBH track
proc mos {cell x y nf yd ys vss} {
    global s yVbh
    getcell $cell [expr {$s > 0 ? "0" : "v"}] child 0 0 parent ${x}um [expr {$s*$y}]um
    set x0 [expr {$x - $nf * 0.69}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * 1.38}]
        if {$i % 2 == 0} { V via2 $xi $yd } else { V via2 $xi $ys; if {$vss} { V via3 $xi $ys } }
    }
    R m3 [expr {$x0-0.15}] [expr {$yd-0.15}] [expr {$x0+$nf*1.38+0.15}] [expr {$yd+0.15}]
    R m3 [expr {$x0+1.38-0.15}] [expr {$ys-0.15}] [expr {$x0+($nf-1)*1.38+0.15}] [expr {$ys+0.15}]
    V via1 [expr {$x+0.69}] [expr {$y + 5.1}]
    R m2 [expr {$x+0.54}] [expr {$y + 5.1}] [expr {$x+0.84}] $yVbh
}
# a dummy: C, B and E tied on Metal1 to its own substrate ties
proc dummy {name x y flip} {
    Q $name $x $y $flip
    R m1 [expr {$x-0.3}] [expr {$y-1.26}] [expr {$x+0.3}] [expr {$y+1.26}]
    set yb [expr {$flip ? $y + 1.14 : $y - 1.14}]
    R m1 [expr {$x-2.9}] [expr {$yb-0.12}] [expr {$x+2.9}] [expr {$yb+0.12}]
}
# VSS from the ties at a ring side up to the row's Metal4 rail
proc vss_stack {xb yv} {
    V via1 $xb $yv 0.4 0.4; V via2 $xb $yv 0.4 0.4; V via3 $xb $yv 0.4 0.4
}

# ---- the two latches ------------------------------------------------------------------------
# Mid channel (Metal2, absolute y): four tracks 2.13 um apart, the two latches' pairs interleaved
# (master's at yb1 and -yb2, slave's at yb2 and -yb1), so that no P track runs beside its own N
# (a differential neighbour counts twice) and every timing net's neighbours are the other
# latch's nodes. Each pair changes places at x = xtw1 and x = 0 (twisted; the slave's pair 2 um
# right of the master's): the followers (own bases only) then reach each net's near track once
# and its far track once, the slots of the pairs (own and other latch's bases alike) stay
# balanced on either side of x = 0, and each net runs as far near as far from its row (left end
# set for that). At its link each net is on the track next to its own row.
set xtw1 [expr {[sx 2] + $P/2}]
set xlink [expr {[sx 12] + $P/2}]  ;# each timing net's collector track comes down to its base
                                   ;# track at -xlink (N) or +xlink (P), and there meets its MIM
                                   ;# and load resistor
set yb1 3.2; set yb2 1.07
set xbt0 [expr {2*$xtw1 + $xlink}]  ;# base tracks' left end
proc base_y {net x} {
    global xtw1 yb1 yb2
    set r [expr {$x < $xtw1 ? 0 : ($x < 0 ? 1 : 2)}]
    if {$r == 1} { set y [list MN $yb1 SP $yb2 MP -$yb2 SN -$yb1] } else { set y [list MP $yb1 SN $yb2 MN -$yb2 SP -$yb1] }
    return [dict get $y $net]
}
# Over each row (local y, Metal3): the inner collector track, the read and hold tails, the outer
# collector track; the tails keep the two collector tracks 3.9 um apart. The collector tracks
# change places at x = 0 (own N inner on the left, own P inner on the right, each net with two
# drops to each; the jog on Metal4); both tails span the same about x = 0 over them, and the
# read tail, which runs on past the P link to the injection pair, runs as far past the N link.
set yCi 7.1; set yER 8.4; set yEH 9.4; set yCo 11.0
proc coll_y {net x nP} { global yCi yCo; expr {(($x < 0) == ($net ne $nP)) ? $yCi : $yCo} }
# follower outputs over the followers, twisted between their units the same way
proc out_y {net x oP} { global yCi yCo xtw1; expr {(($x < $xtw1) == ($net ne $oP)) ? $yCi : $yCo} }
set yRes [expr {9.45 + $res_l/2 + 0.61}]  ;# load resistor centre: its pSD 0.31 over the row's
set yC [expr {$yRes + $res_l/2 + 0.61 + 0.35 + 3.78}] ;# cascode row centre, above the resistor
set ycap 8.0        ;# timing MIM centre: its edge 2.525 um from the link's via stack
set xcap [expr {$xlink - 2.525 - $cap_side/2}]
set yVB [expr {$yC + 3.5}]     ;# VB1 track over the cascode row
set yVss 5.0        ;# Metal4 VSS rail along each pair row
set yVssC [expr {$yC + 1.7}]   ;# Metal4 VSS rail over each cascode row
set yVcc 12.5       ;# Metal4 VCC rail, over the outer collector track
set xL [expr {[sx 0] - $P/2 - 1.85}] ;# left edge: VSS spine
set xRt [expr {[sx 15] + $P/2 + 2.35}] ;# right edge of the core: VCC spine (Metal5)
set yMos [expr {$yC + 2.5}]    ;# follower sinks' centre
set yVbh [expr {$yC + 9.5}]    ;# VBH track (Metal2) over each half
set yVb1 [expr {$yC + 10.5}]   ;# VB1 run (Metal3) over each half
# follower sinks: N output's left, P output's right of the followers' centre; the output drops
# down a drain strip 1.38 (6 fingers) or 2.76 um (8) from the sink's centre, mirror images
set xmN [expr {[sx 2.5] - 7.4}]; set xmP [expr {[sx 2.5] + 7.4}]
# the two injection units in a row: the own one (collector into this latch's read tail) in
# slot 13, the other latch's in slot 14, whose collector crosses to that latch's read tail at a
# ring side (master: right of it, slave: left, as the two would meet on one line)
set xfx(1) [expr {[sx 14] + $P/2}]; set xfx(-1) [expr {[sx 13] + $P/2}]

proc latch {sign rowdevs cdevs me} {
    global s P yR yC xlink yRes yVB yVss yVssC yVcc xL xRt yVbh yVb1 ycap xcap cap_side
    global yCi yCo yEH yER xfx xmN xmP xtw1
    set s $sign
    lassign $me nP nN ER EH TAIL HOLD oP oN
    set xo [expr {-0.45 * $s}]   ;# base stubs: master left, slave right of the emitter
    foreach d $rowdevs {
        lassign $d k name C B E
        set x [sx $k]
        if {$name eq "D"} { dummy D[expr {$s>0 ? "M" : "S"}]$k $x $yR 0; continue }
        Q $name $x $yR 0
        set yc [coll_via $x $yR 0 0.55]
        if {$C eq "VCC"} {
            # follower: collector to the VCC rail, emitter to its output track, base to its node
            riser [expr {$x+0.55}] $yc $yVcc
            V via3 [expr {$x+0.55}] $yVcc; V m3 [expr {$x+0.55}] $yVcc 0.3 0.5   ;# M3.d area
            riser [expr {$x-0.45}] [expr {$yR+0.6}] [out_y $E $x $oP]
            base_stub $x $yR 0 $xo [expr {$s * [base_y $B [expr {$x+$xo}]]}]
        } elseif {$E eq "TINJ"} {
            # injection unit: emitter to TINJ (Metal3 across the channel, below), base to INP/INN
            V via2 $x $yR
            if {$C eq $ER} {
                riser [expr {$x+0.55}] $yc $yER
                base_stub $x $yR 0 $xo 0.3
            } else {
                set xf $xfx($s)
                R m2 [expr {$x+0.55}] [expr {$yc-0.12}] $xf [expr {$yc+0.12}]
                V via2 $xf $yc
                R m3 [expr {$xf-0.15}] [expr {-$yER}] [expr {$xf+0.15}] $yc
                base_stub $x $yR 0 $xo -0.3
            }
        } else {
            # pair unit: collector and emitter up to their tracks, base down to the channel
            riser [expr {$x+0.55}] $yc [coll_y $C $x $nP]
            riser [expr {$x-0.45}] [expr {$yR+0.6}] [expr {$E eq $ER ? $yER : $yEH}]
            base_stub $x $yR 0 $xo [expr {$s * [base_y $B [expr {$x+$xo}]]}]
        }
    }
    set xco [expr {-[sx 5]+0.35}]   ;# outer track's ends: past the last drop, clear of the resistor
    twisted m3 m2 $yCo $yCi [expr {-$xco}] 0 $xco m4 via3
    R m3 [expr {-$xlink-0.15}] [expr {$yCi-0.15}] [expr {-$xco}] [expr {$yCi+0.15}]   ;# inner on to the links
    R m3 $xco [expr {$yCi-0.15}] [expr {$xlink+0.15}] [expr {$yCi+0.15}]
    R m3 [expr {[sx 5]-0.65}] [expr {$yEH-0.15}] [expr {-[sx 5]+0.65}] [expr {$yEH+0.15}]
    R m3 [expr {-$xlink-1.8}] [expr {$yER-0.15}] [expr {$xfx(1)+0.15}] [expr {$yER+0.15}]
    twisted m3 m2 $yCo $yCi [expr {[sx 1] - 0.65}] $xtw1 [expr {2*$xtw1 - [sx 1] + 0.65}] m4 via3
    # each timing net at its link: down to its base track, up to its MIM and load resistor
    foreach {n xk} [list $nN [expr {-$xlink}] $nP $xlink] {
        set yb $yCi
        V via2 $xk $yb
        R m3 [expr {$xk-0.15}] $::yb1 [expr {$xk+0.15}] $yb
        V via2 $xk $::yb1
        # up to the timing MIM's top plate
        V via3 $xk $yb 0.4 0.4; V via4 $xk $yb 0.4 0.4; V via5 $xk $yb 0.62 0.62; V m6 $xk $yb 1.64 1.64
        set xc [expr {$xk < 0 ? -$xcap : $xcap}]
        set xe [expr {$cap_side/2 - 0.6}]
        R m6 $xk [expr {$yb-0.82}] [expr {$xc + ($xk < 0 ? -$xe : $xe)}] [expr {$yb+0.82}]
        # load resistor: MIM side terminal down to the link, VCC side to the rail
        set yt [expr {$::res_l/2 + 0.28}]  ;# its terminals' centres
        R m2 [expr {$xk-0.15}] $yb [expr {$xk+0.15}] [expr {$yRes-$yt}]
        V via2 $xk [expr {$yRes+$yt}] 0.6 0.3
        V via3 $xk $yVcc 0.6 0.3
        R m3 [expr {$xk-0.3}] [expr {$yRes+$yt}] [expr {$xk+0.3}] $yVcc
        L $n m2 $xk [expr {$yb+0.8}]
    }
    # cascode row (collectors down) with a dummy at each end; collectors down to the tails
    dummy DC[expr {$s>0 ? "M" : "S"}]2 [cx 2] $yC 1
    dummy DC[expr {$s>0 ? "M" : "S"}]5 [cx 5] $yC 1
    foreach {k name yt port xo} [list 3 [lindex $cdevs 0] $yER $TAIL -0.45 4 [lindex $cdevs 1] $yEH $HOLD 0.45] {
        set x [cx $k]
        Q $name $x $yC 1
        R m1 [expr {$x+$xo-0.15}] [expr {$yt-0.15}] [expr {$x+$xo+0.15}] [expr {$yC-1.13}]
        V via1 [expr {$x+$xo}] $yt; V via2 [expr {$x+$xo}] $yt; V m2 [expr {$x+$xo}] $yt 0.3 0.5
        base_stub $x $yC 1 $xo $yVB
        emit_riser $x $yC 0 [expr {$yVB + 1.2}]
        L $port m3 $x [expr {$yVB + 1.0}] 1
    }
    R m2 [expr {[cx 3]-0.6}] [expr {$yVB-0.15}] [expr {[cx 4]+0.6}] [expr {$yVB+0.15}]
    # VSS: ties up to the Metal4 rails at every ring side, the rows' outer ones too (not where a
    # link or a crossing passes)
    for {set k -1} {$k < 16} {incr k} {
        set xb [expr {[sx $k] + $P/2}]
        if {abs(abs($xb) - $xlink) < 0.1 || abs($xb - $xfx(1)) < 0.1 || abs($xb - $xfx(-1)) < 0.1} continue
        vss_stack $xb $yVss
    }
    foreach k {2 3 4} { vss_stack [expr {[cx $k] + $P/2}] $yVssC }
    R m4 $xL [expr {$yVss-0.4}] [expr {$xRt+8.0}] [expr {$yVss+0.4}]
    ties sx 0 15 $yR 0
    ties cx 2 5 $yC 1
    R m4 $xL [expr {$yVssC-0.4}] [expr {[cx 5]+$P/2+0.4}] [expr {$yVssC+0.4}]
    R m4 [expr {$xL+1.4}] [expr {$yVcc-0.3}] $xRt [expr {$yVcc+0.3}]
    V via4 [expr {$xRt-0.3}] $yVcc 0.4 0.4
    # VBH over the half; VB1 from the cascode bases up and over to the right side
    R m2 [expr {$xmN+0.39}] [expr {$yVbh-0.15}] [expr {$xRt+11.25}] [expr {$yVbh+0.15}]
    V via2 0 $yVB
    R m3 -0.15 $yVB 0.15 $yVb1
    R m3 -0.15 [expr {$yVb1-0.15}] [expr {$xRt+9.75}] [expr {$yVb1+0.15}]
    # follower sinks (sg13_hv_nmos, gate VBH) over the followers; a drain strip drops to the
    # output track, which carries the port label
    set dx [expr {$::nf_n == 6 ? 1.38 : 2.76}]
    foreach {xm o xd} [list $xmN $oN [expr {$xmN+$dx}] $xmP $oP [expr {$xmP-$dx}]] {
        mos $::mos_n $xm $::yMos $::nf_n [expr {$::yMos - 4.0}] $yVssC 1
        set yo [out_y $o $xd $oP]
        R m2 [expr {$xd-0.15}] $yo [expr {$xd+0.15}] [expr {$::yMos - 4.8}]
        V via2 $xd $yo
        L $o m3 $xd $yo 1
    }
    # timing MIMs over the pair row; their Metal5 bottom plates down to the VSS rail
    foreach x [list -$xcap $xcap] {
        getcell $::capcell [expr {$s>0 ? "0" : "v"}] child 0 0 parent ${x}um [expr {$s*$ycap}]um
        V via4 $x $yVss 0.4 0.6
    }
    foreach x [list [expr {-$xlink}] $xlink] { getcell $::rescell [expr {$s>0 ? "0" : "v"}] child 0 0 parent ${x}um [expr {$s*$yRes}]um }
}

# one cell per device type from the kit's generators, placed below by getcell
box 0 0 0 0
proc gen {args} {
    magic::gencell {*}$args
    set new [instance list celldef [lindex $args 1]]
    select cell [lindex $args 1]; delete
    return $new
}
set capcell [gen sg13g2::cap_cmim tmpc w $cap_side l $cap_side]
set cbcell [gen sg13g2::cap_cmim tmpb w $cb_side l $cb_side]
# MF1 MF2 w=80u ng=8, MF3 MF4 w=60u ng=6, MB w=20u ng=2: 10 um fingers, l = 1 um
set nf_n 6
set mos_n [gen sg13g2::sg13_hv_nmos tmpm6 w 10 l 1 nf 6 guard 1 conn_gates 1 viagate 0]
set mos_s [gen sg13g2::sg13_hv_nmos tmpm8 w 10 l 1 nf 8 guard 1 conn_gates 1 viagate 0]
set mos_b [gen sg13g2::sg13_hv_nmos tmpm2 w 10 l 1 nf 2 guard 1 conn_gates 1 viagate 0]
set rescell [gen sg13g2::rppd tmpr w $res_w l $res_l bar 0 guard 0]
# Magic writes rppd without EXTBlock (111/0): write the cell, add the layer over its pSD box
# in the GDS, and take it back read-only, as the kit's own cells
proc gds_rec {type dt {data ""}} { binary format SccA* [expr {4 + [string length $data]}] $type $dt $data }
proc add_extblock {fin fout x1 y1 x2 y2} {
    set f [open $fin rb]; set g [read $f]; close $f
    set pos 0; set last 0
    while {$pos < [string length $g]} {
        binary scan $g @${pos}Sucu len type
        if {$len == 0} break
        if {$type == 7} { set last $pos }
        incr pos $len
    }
    set xy [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    set el [gds_rec 8 0][gds_rec 13 2 [binary format S 111]][gds_rec 14 2 [binary format S 0]][gds_rec 16 3 $xy][gds_rec 17 0]
    set f [open $fout wb]; puts -nonewline $f [string range $g 0 $last-1]$el[string range $g $last end]; close $f
}
load $rescell
gds write $out/tff_rppd_raw.gds
load tff
cellname delete $rescell
set ex [expr {round(1000 * $res_w / 2 + 200)}]
set ey [expr {round(1000 * $res_l / 2 + 610)}]
add_extblock $out/tff_rppd_raw.gds $out/tff_rppd.gds -$ex -$ey $ex $ey
gds read $out/tff_rppd.gds
load tff

# Rows (R20): followers A B B A; the read pair A B B A innermost (its four units side by side),
# the hold pair A B . . . . B A around it, so that both pairs centre on x = 0 and the collectors
# run P N N P P N N P (each net as far from x = 0 on average); the injection units (own, other
# latch's) beside them. The slave row is the master's mirror, device for device (QM1 -> QS1, ...).
latch 1 {{0 D} {1 QF4A VCC MN CDN} {2 QF3A VCC MP CDP} {3 QF3B VCC MP CDP} {4 QF4B VCC MN CDN}
         {5 QM4A MP MN EHM} {6 QM3A MN MP EHM} {7 QM1A MN SN ERM} {8 QM2A MP SP ERM}
         {9 QM2B MP SP ERM} {10 QM1B MN SN ERM} {11 QM3B MN MP EHM} {12 QM4B MP MN EHM}
         {13 QI1A ERM INP TINJ} {14 QI2A ERS INN TINJ} {15 D}} \
    {QCM1 QCM2} {MP MN ERM EHM TAILM HOLDM CDP CDN}
set mos_n $mos_s; set nf_n 8
latch -1 {{0 D} {1 QF2A VCC SN CKN} {2 QF1A VCC SP CKP} {3 QF1B VCC SP CKP} {4 QF2B VCC SN CKN}
          {5 QS4A SP SN EHS} {6 QS3A SN SP EHS} {7 QS1A SN MP ERS} {8 QS2A SP MN ERS}
          {9 QS2B SP MN ERS} {10 QS1B SN MP ERS} {11 QS3B SN SP EHS} {12 QS4B SP SN EHS}
          {13 QI2B ERS INN TINJ} {14 QI1B ERM INP TINJ} {15 D}} \
    {QCS1 QCS2} {SP SN ERS EHS TAILS HOLDS CKP CKN}
# the four base tracks, each pair twisted (jog on Metal1 across the other latch's track), the
# slave's pair drawn mirrored and its twists 2 um right
set s 1
twisted m2 m3 $yb1 -$yb2 $xbt0 [list [expr {$xtw1-1.0}] -1.0] $xlink m1 via1
set s -1
twisted m2 m3 $yb1 -$yb2 $xbt0 [list [expr {$xtw1+1.0}] 1.0] $xlink m1 via1
set s 1
# Injection cross-quad (R4, R20): QI1A QI2A in the master row, QI2B QI1B below them in the
# slave's, so both devices centre on one point in x and y, each latch row holds one unit of each
# and the two latches stay mirror images (A B B A in one row would put all four units and both
# read-tail crossings in one latch's row); the cost is one crossing to the other latch's read
# tail a row. TINJ: the four emitters on Metal3 across the channel, joined on Metal4; INP and INN:
# base stubs (Metal1) and two Metal2 runs that cross them.
foreach x [list [sx 13] [sx 14]] {
    R m3 [expr {$x-0.15}] -$yR [expr {$x+0.15}] $yR
    V via3 $x 0
}
R m4 [sx 13] -0.2 [sx 14] 0.2
L TINJ m3 [sx 13] 0 1
R m2 [expr {[sx 13]-0.6}] 0.15 [expr {[sx 14]+0.6}] 0.45
R m2 [expr {[sx 13]+0.3}] -0.45 [expr {[sx 14]-0.3}] -0.15
L INP m1 [expr {[sx 13]-0.45}] 1.2 1
L INN m1 [expr {[sx 13]+0.45}] -1.2 1
# spines: VSS (Metal4, left and right) joins the VSS rails, VCC (Metal5) the two VCC rails
set xr [expr {$xRt + 7.2}]   ;# right VSS spine
R m4 $xL [expr {-$yVssC-0.4}] [expr {$xL+0.8}] [expr {$yVssC+0.4}]
R m4 $xr -23.0 [expr {$xr+0.8}] 13.4
R m5 [expr {$xRt-0.6}] [expr {-$yVcc-0.3}] $xRt [expr {$yVcc+0.3}]
L VSS m4 [expr {$xL+0.4}] 0 1
L VCC m5 [expr {$xRt-0.3}] 0 1
# VB1: QB (collector and base at VCC), MB (gate VBH) and CB, right of the core
set xq [expr {$xRt + 4.1}]
set xv [expr {$xRt + 9.6}]   ;# VB1 spine (Metal3)
Q QB $xq 0 0
R m1 [expr {$xq+0.6}] -1.26 [expr {$xq+0.9}] 1.25
coll_via $xq 0 0 -0.5
V m2 [expr {$xq-0.5}] 1.18 0.6 0.3
V via2 [expr {$xq-0.5}] 1.18; V m3 [expr {$xq-0.5}] 1.18 0.5 0.4; V via3 [expr {$xq-0.5}] 1.18
R m4 [expr {$xRt-0.6}] 0.9 [expr {$xq-0.2}] 1.5
V via4 [expr {$xRt-0.3}] 1.2 0.4 0.4
V via2 $xq 0
R m3 $xq -0.15 [expr {$xv+0.15}] 0.15
R m3 [expr {$xv-0.15}] -$yVb1 [expr {$xv+0.15}] $yVb1
R m2 [expr {$xRt+10.95}] -$yVbh [expr {$xRt+11.25}] $yVbh
L VBH m2 [expr {$xRt+11.1}] 0 1
L VB1 m3 $xv -20.0
# MB: drains to VB1 (Metal3 strap out to the spine), source down to the VSS rail
mos $mos_b $xq 11.0 2 8.0 13.0 0
R m3 [expr {$xq-1.38}] 7.85 [expr {$xv+0.15}] 8.15
V via3 $xq 13.0 0.4 0.4
R m4 $xq 12.6 [expr {$xr+0.8}] 13.4
# CB: top plate VB1 through a via stack on the spine, bottom plate down to a VSS Metal4 tab
set ycb -14.0
set xcb [expr {$xRt + 18.6}]
getcell $cbcell child 0 0 parent ${xcb}um ${ycb}um
V via3 $xv $ycb 0.4 0.4; V via4 $xv $ycb 0.4 0.4; V via5 $xv $ycb 0.62 0.62; V m6 $xv $ycb 1.64 1.64
R m6 [expr {$xv-0.82}] [expr {$ycb-0.82}] [expr {$xcb-5.0}] [expr {$ycb+0.82}]
R m5 [expr {$xcb-4.0}] -23.2 [expr {$xcb+4.0}] [expr {$ycb-7.0}]
V via4 $xcb -22.6 0.4 0.4
R m4 $xr -23.0 [expr {$xcb+0.2}] -22.2
# VBN is not used inside the T-F/F: a labelled pad keeps its port
V m2 [sx 0] 0 0.6 0.6
L VBN m2 [sx 0] 0 1

select top cell
if {[info exists ::env(TFF_FEEDBACK)]} { feedback save $out/tff.feedback }
gds write $out/tff.gds
set here [pwd]; cd $out; save tff; cd $here
quit -noprompt
