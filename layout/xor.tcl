set out [expr {[info exists ::env(XOR_OUT)] ? $::env(XOR_OUT) : "build/layout"}]

# Columns (um): npn13G2 slots at pitch P share their Activ/pSD rings, which carry the substrate
# ties (VSS); x1..x6 are the slot centres, mirror-symmetric about x = 0 (XP side left).
set P 5.8
set s 1.0      ;# the E1/E2 risers run this far off the ring lines +-P, clear of the emitter plates
# Rows (emitter centres), top to bottom; each row's collectors go up and its bases down, into
# the channel above and below it, where the Metal3 tracks run 0.8 um apart.
set yF 9.6     ;# loads R1 R2, followers D QF1 QF2 D, follower sinks MF1 MF2 (outer)
set yQ1 0.0    ;# upper quad, row 1: D QA1A QA2A QA4A QA3A D
set yQ2 -17.8  ;# upper quad, row 2: D QA3B QA4B QA2B QA1B D (row 1's order reversed)
set yL1 -28.2  ;# lower pair, row 1: D QB2A QB1A D, with QZ and QD on their own rings beside it
set yL2 -41.4  ;# lower pair, row 2: D QB1B QB2B D (cross-quad), diode sink MD to the right
set yT1 [expr {$yL2 - 13.6}]   ;# tail MT1 (EX)
set yT2 [expr {$yT1 - 12.5}]   ;# tail MT2 (EZ)
set yS  [expr {$yT2 - 12.0}]   ;# keep-alive sinks, INJEN switches, inverter
set pdk $::env(PDK_ROOT)/ihp-sg13g2

gds readonly true
gds rescale false
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load xor
snap internal

# ---- drawing helpers -----------------------------------------------------------------------
proc R {l x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $l
}
proc H {l x1 x2 y {w 0.4}} { R $l $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc V {l x y1 y2 {w 0.3}} { R $l [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# via n joins metal n and n+1: k cuts of 0.19 um in a row along x, 0.055 um pads
proc via {n x y {k 1}} {
    set a [expr {0.15 + ($k-1)*0.205}]
    R metal$n [expr {$x-$a}] [expr {$y-0.15}] [expr {$x+$a}] [expr {$y+0.15}]
    R metal[expr {$n+1}] [expr {$x-$a}] [expr {$y-0.15}] [expr {$x+$a}] [expr {$y+0.15}]
    R via$n [expr {$x-$a+0.05}] [expr {$y-0.1}] [expr {$x+$a-0.05}] [expr {$y+0.1}]
}
# via stack from metal 'from' to metal 'to'; its pads are 0.3 x 0.5 um (Mn.d: 0.144 um2)
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
    for {set n $from} {$n <= $to} {incr n} {
        R metal$n [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    }
}
proc L {name l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $l
}
# substrate tie strip (VSS) on Metal1, horizontal
proc ptap {x1 x2 y} {
    R psd $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    R psc [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
    H metal1 $x1 $x2 $y 0.4
}

# ---- npn13G2 from the kit's GDS: emitter plate (Metal2) at (x, y), C bar above, B bar below --
proc Q {name x y} {
    getcell npn13G2 child 0 0 parent ${x}um ${y}um
    identify $name
    # substrate ties on all four sides of its ring
    foreach s {-1 1} {
        R psc [expr {$x+$s*2.9-0.08}] [expr {$y-3.0}] [expr {$x+$s*2.9+0.08}] [expr {$y+3.45}]
        V metal1 [expr {$x+$s*2.9}] [expr {$y-3.1}] [expr {$y+3.55}] 0.4
    }
    H psc [expr {$x-3.0}] [expr {$x+3.0}] [expr {$y-2.88}] 0.16
    H metal1 [expr {$x-3.1}] [expr {$x+3.1}] [expr {$y-2.88}] 0.4
    H psc [expr {$x-3.0}] [expr {$x+3.0}] [expr {$y+3.33}] 0.16
    H metal1 [expr {$x-3.1}] [expr {$x+3.1}] [expr {$y+3.33}] 0.4
}
# collector up (up to 1 mA): Metal1 from the C bar to two via1 cuts at y+1.95, Metal2 0.5 um
# on to yt (two via2 cuts there if v2)
proc C_up {x y yt {xo 0} {v2 1}} {
    R metal1 [expr {$x+$xo-0.35}] [expr {$y+1.01}] [expr {$x+$xo+0.35}] [expr {$y+2.1}]
    via 1 [expr {$x+$xo}] [expr {$y+1.95}] 2
    V metal2 [expr {$x+$xo}] [expr {$y+1.95}] $yt 0.5
    if {$v2} { via 2 [expr {$x+$xo}] $yt 2 }
}
# base down: Metal1 from the B bar to a via at y-1.95, Metal2 on to yt, via2 there
proc B_dn {x y yt {xo 0}} {
    R metal1 [expr {$x+$xo-0.3}] [expr {$y-2.1}] [expr {$x+$xo+0.3}] [expr {$y-1.02}]
    via 1 [expr {$x+$xo}] [expr {$y-1.95}]
    V metal2 [expr {$x+$xo}] $yt [expr {$y-1.95}]
    via 2 [expr {$x+$xo}] $yt
}
# a dummy: C, B and E tied on Metal1 to its own ring (shorted: LVS drops it)
proc D {name x y} {
    Q $name $x $y
    R metal1 [expr {$x+0.9}] [expr {$y+1.01}] [expr {$x+2.75}] [expr {$y+1.25}]
    R metal1 [expr {$x-2.75}] [expr {$y-1.26}] [expr {$x-0.95}] [expr {$y-1.02}]
    R metal1 [expr {$x+0.3}] [expr {$y-0.3}] [expr {$x+2.75}] [expr {$y+0.3}]
}

# ---- MOS from the kit's generator (no guard ring, gate contacts on top, no vias) -------------
# Columns at x0 + i*pitch, i = 0..nf: even i drain, odd i source; gates joined on Metal1 on top.
proc M {name type w l nf cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 full_metal 1
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${cx}um ${cy}um
    identify $name
}
proc col {l nf cx i} { expr {$cx + ($i - $nf/2.0) * ($l + 0.38)} }
proc gatex {l nf cx i} { expr {$cx + ($i + 0.5 - $nf/2.0) * ($l + 0.38)} }
# gate tab over gate i: Metal1 up from the gate strip to a via1 at cy + w/2 + 0.65
proc G_tab {w l nf cx cy i} {
    set x [gatex $l $nf $cx $i]
    set yv [expr {$cy + $w/2.0 + 0.65}]
    R metal1 [expr {$x-0.15}] [expr {$cy + $w/2.0 + 0.14}] [expr {$x+0.15}] [expr {$yv+0.15}]
    via 1 $x $yv
    return [list $x $yv]
}
# sources (odd columns) down on Metal1 to the tap strip at ytap
proc S_tap {w l nf cx cy ytap} {
    for {set i 1} {$i <= $nf} {incr i 2} {
        set x [col $l $nf $cx $i]
        R metal1 [expr {$x-0.13}] $ytap [expr {$x+0.13}] [expr {$cy - $w/2.0 + 0.2}]
    }
}
# via1 on columns i0, i0+2, ... at heights ys; returns the x list
proc D_vias {w l nf cx i0 ys} {
    set xs {}
    for {set i $i0} {$i <= $nf} {incr i 2} {
        set x [col $l $nf $cx $i]
        foreach y $ys { via 1 $x $y }
        lappend xs $x
    }
    return $xs
}

# =============================================================================================
# Upper quad: two rows of four, row 2 being row 1 reversed, so each device's units lie point-
# symmetric about the block's centre and all four devices (both pairs) have their centroid at
# (0, (yQ1+yQ2)/2). The mirror about x = 0 maps QA1 onto QA3 and QA2 onto QA4 in each row: XP
# onto XN and E1 onto E2, each keeping its base net (AP = QA1 QA3 in the outer slots, AN = QA2
# QA4 in the inner ones). One row A B B A per pair would put one pair's units outside the
# other's, and E1 and E2 could not be wired alike.
set xs6 [list [expr {-2.5*$P}] [expr {-1.5*$P}] [expr {-0.5*$P}] [expr {0.5*$P}] [expr {1.5*$P}] [expr {2.5*$P}]]
lassign $xs6 x1 x2 x3 x4 x5 x6
set yXPa [expr {$yQ1+4.6}]; set yXNa [expr {$yQ1+5.6}]  ;# row 1 collectors, channel above
set yANt [expr {$yQ1-4.2}]; set yAPt [expr {$yQ1-5.0}]  ;# row 1 bases
set yE1b [expr {$yQ1-7.4}]; set yE2b [expr {$yQ1-8.6}]  ;# E1/E2 cross from row 1 to row 2,
set ySHb [list [expr {$yQ1-6.2}] [expr {$yQ1-9.8}]]     ;# between two VSS shields, so that
                                                        ;# both see the same neighbours; 0.8 um
                                                        ;# gaps: at 0.4 (E1-E2 and shields) the
                                                        ;# pulses read 0.5 ps shorter
set yXPb [expr {$yQ2+5.6}]; set yXNb [expr {$yQ2+4.6}]  ;# row 2 collectors: XN on the lower
                                                        ;# track here, XP in row 1, so each has
                                                        ;# one of each; 1.9 um clear of the
                                                        ;# shield (0.9 gave XP 0.3 fF more)
set yANq [expr {$yQ2-4.2}]; set yAPq [expr {$yQ2-5.0}]  ;# row 2 bases
set yJ   [expr {$yQ2-5.8}]                              ;# Metal2 jogs to the lower pair's row 1
D  DA1  $x1 $yQ1
Q  QA1A $x2 $yQ1
Q  QA2A $x3 $yQ1
Q  QA4A $x4 $yQ1
Q  QA3A $x5 $yQ1
D  DA2  $x6 $yQ1
D  DA3  $x1 $yQ2
Q  QA3B $x2 $yQ2
Q  QA4B $x3 $yQ2
Q  QA2B $x4 $yQ2
Q  QA1B $x5 $yQ2
D  DA4  $x6 $yQ2
C_up $x2 $yQ1 $yXPa; C_up $x4 $yQ1 $yXPa
C_up $x3 $yQ1 $yXNa; C_up $x5 $yQ1 $yXNa
C_up $x3 $yQ2 $yXPb; C_up $x5 $yQ2 $yXPb
C_up $x2 $yQ2 $yXNb; C_up $x4 $yQ2 $yXNb
foreach y [list $yQ1 $yQ2] ya [list $yAPt $yAPq] yn [list $yANt $yANq] {
    B_dn $x2 $y $ya; B_dn $x5 $y $ya
    B_dn $x3 $y $yn; B_dn $x4 $y $yn
    # emitters: the two left units and the two right units across their shared ring
    H metal2 $x2 $x3 $y 0.8
    H metal2 $x4 $x5 $y 0.8
}
H metal3 [expr {$x2-0.15}] [expr {$x5+0.15}] $yAPt
H metal3 [expr {$x3-0.15}] [expr {$x4+0.15}] $yANt
H metal3 [expr {$x2-0.15}] [expr {$x5+0.15}] $yAPq
H metal3 [expr {$x3-0.15}] [expr {$x4+0.15}] $yANq
L AP metal3 [expr {$x2+2}] $yAPt
L AN metal3 0 $yANt
# AP and AN from row 1's tracks to row 2's: Metal2 through the gap between the inner units,
# the only place in row 2 that no emitter strap crosses
foreach x {-0.85 0.85} yt [list $yAPt $yANt] yq [list $yAPq $yANq] {
    V metal2 $x $yq $yt
    via 2 $x $yt
    via 2 $x $yq
}
# E1 (row 1 left, row 2 right) and E2 (its mirror) cross once in the channel between the rows:
# a riser down from row 1, a Metal3 run of 2P, a riser on down through row 2 to the lower pair.
# Each has the same lengths and vias; E1 takes the upper track here, E2 in the next crossing.
# The shields' stacks sit on the VSS mesh at x = 0, between the AP and AN risers.
foreach y $ySHb {
    H metal3 -7.2 7.2 $y
    stack 0 $y 1 3
}
foreach {x0 x1r yc} [list [expr {-$P+$s}] [expr {$P+$s}] $yE1b  [expr {$P-$s}] [expr {-$P-$s}] $yE2b] {
    V metal2 $x0 $yc $yQ1 0.6
    via 2 $x0 $yc
    H metal3 [expr {min($x0,$x1r)-0.15}] [expr {max($x0,$x1r)+0.15}] $yc
    via 2 $x1r $yc
}
# collector tracks; XP and XN reach the loads in row 1's channel
H metal3 [expr {$x1-0.35}] [expr {$x4+0.35}] $yXPa 0.6
H metal3 [expr {$x3-0.35}] [expr {$x6+0.35}] $yXNa 0.6
H metal3 [expr {-2*$P-0.36}] [expr {$x5+0.35}] $yXPb 0.6
H metal3 [expr {$x2-0.35}] [expr {2*$P+0.36}] $yXNb 0.6
L XP metal3 [expr {$x1+1}] $yXPa
L XN metal3 [expr {$x6-1}] $yXNa
# XP joins its two tracks down the ring at -2P and goes on to QZ's collector; XN does the
# same at +2P and ends in the mirror image of that stub (beside QD, which it does not touch)
set xQZ [expr {$x1-1.5}]   ;# QZ and QD 1.5 um beyond the outer slots: rings of their own, 0.6 um
set xQD [expr {$x6+1.5}]   ;# of pSD apart (pSD.b 0.31), so the lower pair's rows end in dummies
V metal2 [expr {-2*$P}] $yJ $yXPa 0.6
via 2 [expr {-2*$P}] $yXPa 2
via 2 [expr {-2*$P}] $yXPb 2
H metal2 [expr {$xQZ-0.25}] [expr {-2*$P+0.3}] $yJ 0.6
V metal2 [expr {2*$P}] $yJ $yXNa 0.6
via 2 [expr {2*$P}] $yXNa 2
via 2 [expr {2*$P}] $yXNb 2
H metal2 [expr {2*$P-0.3}] [expr {$xQD+0.25}] $yJ 0.6
V metal2 $xQD [expr {$yL1+1.8}] $yJ 0.5

# =============================================================================================
# Lower pair: a cross-quad, QB1 = QB1A (row 1 right) + QB1B (row 2 left), QB2 its mirror, both
# centred at (0, (yL1+yL2)/2). E1 and E2 come down the risers at +-(P+s); row 1's collectors
# take them by a jog, row 2's by a second crossing (E2 on the upper track this time).
set yBPd [expr {$yL1-4.2}]; set yBNd [expr {$yL1-5.0}]  ;# row 1 bases
set yE2d [expr {$yL1-7.4}]; set yE1d [expr {$yL1-8.6}]  ;# row 2 collectors, E1/E2 crossing
set ySHd [list [expr {$yL1-6.2}] [expr {$yL1-9.8}]]     ;# between VSS shields, as above
set yBe  [expr {$yL2-4.2}]                              ;# row 2 bases, BP and BN side by side
set yVBZ [expr {$yL2-5.8}]                              ;# Metal3 VBZ track
set yVSS [expr {$yL2-6.6}]                              ;# Metal1 VSS rail
D  DB1  $x2 $yL1
Q  QB2A $x3 $yL1
Q  QB1A $x4 $yL1
D  DB2  $x5 $yL1
D  DB3  $x2 $yL2
Q  QB1B $x3 $yL2
Q  QB2B $x4 $yL2
D  DB4  $x5 $yL2
foreach x1r [list [expr {$P+$s}] [expr {-$P-$s}]] yd [list $yE1d $yE2d] {
    V metal2 $x1r $yd [expr {$x1r > 0 ? $yE1b : $yE2b}] 0.6
    via 2 $x1r $yd
}
C_up $x3 $yL1 $yJ 0 0
C_up $x4 $yL1 $yJ 0 0
H metal2 [expr {-$P-$s-0.3}] [expr {$x3+0.25}] $yJ 0.6
H metal2 [expr {$x4-0.25}] [expr {$P+$s+0.3}] $yJ 0.6
C_up $x3 $yL2 $yE1d
C_up $x4 $yL2 $yE2d
H metal3 [expr {$x3-0.36}] [expr {$P+$s+0.15}] $yE1d
H metal3 [expr {-$P-$s-0.15}] [expr {$x4+0.36}] $yE2d
# the shields' stacks on the VSS mesh at +-2P (x = 0 carries EX, +-P the BP/BN risers)
foreach y $ySHd {
    H metal3 [expr {-2*$P-0.15}] [expr {2*$P+0.15}] $y
    stack [expr {-2*$P}] $y 1 3
    stack [expr {2*$P}] $y 1 3
}
# bases: BP from row 1 right to row 2 left down the ring at -P, BN the mirror at +P
B_dn $x4 $yL1 $yBPd
B_dn $x3 $yL1 $yBNd
B_dn $x3 $yL2 $yBe
B_dn $x4 $yL2 $yBe
H metal3 [expr {-$P-0.15}] [expr {$x4+0.15}] $yBPd
H metal3 [expr {$x3-0.15}] [expr {$P+0.15}] $yBNd
H metal3 [expr {-$P-0.15}] [expr {$x3+0.15}] $yBe
H metal3 [expr {$x4-0.15}] [expr {$P+0.15}] $yBe
foreach x [list [expr {-$P}] $P] yt [list $yBPd $yBNd] {
    V metal2 $x $yBe $yt
    via 2 $x $yt
    via 2 $x $yBe
}
L BP metal3 $x3 $yBe
L BN metal3 $x4 $yBe
# EX: the four emitters, each row's two across the ring at x = 0, then down x = 0 (the
# mirror axis) to MT1's drain rail
H metal2 $x3 $x4 $yL1 0.8
H metal2 $x3 $x4 $yL2 0.8
V metal2 0 [expr {$yT1+2.5}] $yL1 1.0

# QZ: collector XP (the jog above), base VBZ, emitter EZ out to its left ring, up to Metal4,
# down to MT2 and MK2
set xEZ [expr {$xQZ-2.9}]
Q  QZ $xQZ $yL1
C_up $xQZ $yL1 $yJ 0 0
B_dn $xQZ $yL1 $yVBZ
H metal2 $xEZ $xQZ $yL1 0.8
stack $xEZ $yL1 2 4
# QD: C and B tied on Metal1, collector up (1.2 um right, clear of XN's stub) to a Metal3 run
# to the VCC riser; emitter VBZ out to its right ring and down to the VBZ track
Q  QD $xQD $yL1
R metal1 [expr {$xQD+0.9}] [expr {$yL1-1.26}] [expr {$xQD+1.4}] [expr {$yL1+1.25}]
C_up $xQD $yL1 $yANq 1.2
H metal3 [expr {$xQD+0.84}] 20.15 $yANq
H metal2 $xQD [expr {$xQD+2.9}] $yL1 0.8
V metal2 [expr {$xQD+2.9}] $yVBZ $yL1
via 2 [expr {$xQD+2.9}] $yVBZ

# =============================================================================================
# follower row, y = yF: D QF1 QF2 D, loads R1 R2 at -+2.5P
set yVCC [expr {$yF+4.6}]      ;# Metal3 VCC rail
set yOUT [expr {$yF+3.3}]      ;# Metal3 OUTP, OUTN to the follower sinks
D  DF1 $x2 $yF
Q  QF1 $x3 $yF
Q  QF2 $x4 $yF
D  DF2 $x5 $yF
B_dn $x3 $yF $yXPa -0.75
B_dn $x4 $yF $yXNa 0.75
C_up $x3 $yF $yVCC
C_up $x4 $yF $yVCC
foreach x [list $x3 $x4] {
    via 2 $x $yF 2
    V metal3 $x $yF $yOUT 0.6
}
H metal3 -20.45 $x3 $yOUT 0.6
H metal3 $x4 20.45 $yOUT 0.6
L OUTP metal3 [expr {$x3-2}] $yOUT
L OUTN metal3 [expr {$x4+2}] $yOUT
H metal3 -15.0 20.15 $yVCC 1.0
L VCC metal3 0 $yVCC

# loads: rppd w 2 l 1.66, head contacts on Metal2 at y -+1.07; EXTBlock added as a mask hint
foreach {name x yt} [list R1 $x1 $yXPa R2 $x6 $yXNa] {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 2 l 1.66 bar 0 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${yF}um
    identify $name
    V metal2 $x [expr {$yF+1.07}] $yVCC 0.6
    via 2 $x $yVCC 2
    V metal2 $x $yt [expr {$yF-1.07}] 0.6
    via 2 $x $yt 2
}
set hints {}   ;# in um (the current units)
foreach x [list $x1 $x6] {
    foreach v [list [expr {$x-1.18}] [expr {$yF-1.44}] [expr {$x+1.18}] [expr {$yF+1.44}]] {
        lappend hints $v
    }
}

# ---- VSS: ring meshes joined on Metal1 across the channels ---------------------------------
foreach k {-2 -1 0 1 2} {
    V metal1 [expr {$k*$P}] [expr {$yQ1+3.1}] [expr {$yF-3.1}] 0.4
}
foreach k {-3 -2 -1 0 1 2 3} {
    V metal1 [expr {$k*$P}] [expr {$yQ2+3.5}] [expr {$yQ1-3.1}] 0.4
}
# quad row 2 to the lower pair's row 1, and to QZ's and QD's rings (their inner sides, up onto
# row 2's bottom ring strip, as no ring line of row 2 comes down there)
foreach k {-2 -1 0 1 2} {
    V metal1 [expr {$k*$P}] [expr {$yL1+3.5}] [expr {$yQ2-3.1}] 0.4
}
foreach x [list [expr {$xQZ+2.9}] [expr {$xQD-2.9}]] {
    V metal1 $x [expr {$yL1+3.5}] [expr {$yQ2-2.88}] 0.4
}
foreach k {-2 -1 0 1 2} {
    V metal1 [expr {$k*$P}] [expr {$yL2+3.5}] [expr {$yL1-3.1}] 0.4
    V metal1 [expr {$k*$P}] $yVSS [expr {$yL2-3.1}] 0.4
}
H metal1 -36.5 26.5 $yVSS 0.6

# ---- follower sinks MF1 MF2: sg13_hv_nmos w 10 x 10 l 1, drains OUTP/OUTN, gates VBH -------
set yVBH [expr {$yF+5.65}]
foreach {name cx} {MF1 -27.0 MF2 27.0} {
    M $name sg13_hv_nmos 10 1 10 $cx $yF
    set ytap [expr {$yF-6.3}]
    ptap [expr {$cx-7.5}] [expr {$cx+7.5}] $ytap
    S_tap 10 1 10 $cx $yF $ytap
    set xs [D_vias 10 1 10 $cx 0 [list [expr {$yOUT-0.25}] [expr {$yOUT+0.25}]]]
    H metal2 [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}] $yOUT 1.0
    set gi [expr {$cx < 0 ? 0 : 9}]
    lassign [G_tab 10 1 10 $cx $yF $gi] gx gy
    stack $gx $gy 2 4
}
via 2 -20.1 $yOUT 2
via 2 20.1 $yOUT 2
# MF taps join the quad's ring mesh
R metal1 -20.0 [expr {$yQ1+3.2}] -17.2 [expr {$yQ1+4.0}]
R metal1 17.2 [expr {$yQ1+3.2}] 20.0 [expr {$yQ1+4.0}]
H metal4 -33.6 33.6 $yVBH 0.4
L VBH metal4 0 $yVBH

# ---- diode sink MD: sg13_hv_nmos w 10 x 2 l 1, drains VBZ, gate VBH; beside the lower pair's
# row 2, so that its tap strip meets the VSS rail -------------------------------------------
set cxMD 24.0
M MD sg13_hv_nmos 10 1 2 $cxMD $yL2
ptap [expr {$cxMD-2.0}] [expr {$cxMD+2.0}] [expr {$yL2-6.3}]
S_tap 10 1 2 $cxMD $yL2 [expr {$yL2-6.3}]
set xs [D_vias 10 1 2 $cxMD 0 [list [expr {$yL2-3.5}]]]
H metal2 [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}] [expr {$yL2-3.5}] 0.3
V metal2 [lindex $xs 0] $yVBZ [expr {$yL2-3.5}]
via 2 [lindex $xs 0] $yVBZ
H metal3 [expr {$xQZ-0.15}] [expr {[lindex $xs 0]+0.15}] $yVBZ
lassign [G_tab 10 1 2 $cxMD $yL2 1] gx gy
stack $gx $gy 2 4
V metal4 $gx $gy $yVBH 0.4
# VCC down to QD on Metal4
V metal4 20.0 $yANq $yVCC 0.6
stack 20.0 $yANq 3 4
stack 20.0 $yVCC 3 4

# ---- tails MT1 (EX) and MT2 (EZ): sg13_lv_nmos w 10 x 47 l 1, gates G1 G2 -----------------
foreach {name cy gi} [list MT1 $yT1 46 MT2 $yT2 0] {
    M $name sg13_lv_nmos 10 1 47 0 $cy
    set ytap [expr {$cy-5.8}]
    ptap -36.5 36.5 $ytap
    S_tap 10 1 47 0 $cy $ytap
    set yd [expr {$cy+2.5}]
    set xs [D_vias 10 1 47 0 0 [list [expr {$yd-0.25}] [expr {$yd+0.25}]]]
    H metal2 [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}] $yd 1.0
    lassign [G_tab 10 1 47 0 $cy $gi] tgx($name) tgy($name)
    stack $tgx($name) $tgy($name) 2 4
}
stack 20.0 [expr {$yT1+2.5}] 2 4
stack $xEZ [expr {$yT2+2.5}] 2 4

# ---- small devices, y = yS: gates on Metal3 tracks above, drains and sources on tracks below -
set yGVBN [expr {$yS+5.1}]; set yGINJ [expr {$yS+4.3}]; set yGINB [expr {$yS+3.5}]
set ytS [expr {$yS-2.3}]
set yEX [expr {$yS-3.3}]; set yEZ [expr {$yS-4.1}]; set yG1 [expr {$yS-4.9}]; set yG2 [expr {$yS-5.7}]
set yVBN [expr {$yS-6.5}]; set yINB [expr {$yS-7.3}]; set yVDDD [expr {$yS-8.1}]
ptap -36.5 1.5 $ytS
# name type w l cx gate-track drain-net source-net (VSS: to the tap)
set small [list \
    MK1 sg13_lv_nmos 3 1    -20.0 $yGVBN $yEX  VSS \
    MK2 sg13_lv_nmos 3 1    -16.0 $yGVBN $yEZ  VSS \
    MP1 sg13_lv_nmos 2 0.13 -12.0 $yGINJ $yVBN $yG1 \
    MG1 sg13_lv_nmos 2 0.13  -9.0 $yGINB $yG1  VSS \
    MP2 sg13_lv_nmos 2 0.13  -6.0 $yGINB $yVBN $yG2 \
    MG2 sg13_lv_nmos 2 0.13  -3.0 $yGINJ $yG2  VSS \
    MIN sg13_lv_nmos 1 0.13   0.0 $yGINJ $yINB VSS \
    MIP sg13_lv_pmos 2 0.13   5.0 $yGINJ $yINB $yVDDD]
foreach {name type w l cx yg yd ysrc} $small {
    M $name $type $w $l 1 $cx $yS
    lassign [G_tab $w $l 1 $cx $yS 0] gx gy
    V metal2 $gx $gy $yg
    via 2 $gx $yg
    set xd [col $l 1 $cx 0]
    via 1 $xd [expr {$yS-0.25}]
    V metal2 $xd $yd [expr {$yS-0.25}] 0.2
    via 2 $xd $yd
    set xsrc [col $l 1 $cx 1]
    if {$ysrc eq "VSS"} {
        S_tap $w $l 1 $cx $yS $ytS
    } elseif {$name eq "MIP"} {
        # VDDD source down to its n-tap in the nwell, then to the VDDD track
        S_tap $w $l 1 $cx $yS $ytS
        via 1 $xsrc $ytS
        V metal2 $xsrc $ysrc $ytS 0.2
        via 2 $xsrc $ysrc
    } else {
        via 1 $xsrc [expr {$yS+0.35}]
        V metal2 $xsrc $ysrc [expr {$yS+0.35}] 0.2
        via 2 $xsrc $ysrc
    }
}
# MIP's nwell and n-tap (VDDD)
R nwell 3.0 [expr {$ytS-0.7}] 7.0 [expr {$yS+2.3}]
R nsd 4.0 [expr {$ytS-0.2}] 6.0 [expr {$ytS+0.2}]
R nsc 4.1 [expr {$ytS-0.08}] 5.9 [expr {$ytS+0.08}]
H metal1 4.0 6.0 $ytS 0.4
# tracks
H metal3 -20.15 -15.85 $yGVBN
H metal3 -24.15 5.15 $yGINJ
H metal3 -25.15 -5.85 $yGINB
H metal3 -20.84 20.15 $yEX
H metal3 [expr {$xEZ-0.15}] -16.54 $yEZ
H metal3 -12.0 31.89 $yG1
H metal3 -31.89 -2.9 $yG2
H metal3 -23.15 -5.9 $yVBN
H metal3 -24.15 5.0 $yINB
H metal3 5.1 7.0 $yVDDD
# Metal4 risers: EX, EZ, G1, G2 down; VBN and INJENB between their gate and drain tracks
V metal4 20.0 $yEX [expr {$yT1+2.5}] 0.4
stack 20.0 $yEX 3 4
V metal4 $xEZ $yEZ $yL1 0.8
stack $xEZ $yEZ 3 4
V metal4 $tgx(MT1) $yG1 $tgy(MT1) 0.4
stack $tgx(MT1) $yG1 3 4
V metal4 $tgx(MT2) $yG2 $tgy(MT2) 0.4
stack $tgx(MT2) $yG2 3 4
V metal4 -23.0 $yVBN $yGVBN 0.4
stack -23.0 $yVBN 3 4
stack -23.0 $yGVBN 3 4
H metal3 -23.15 -19.85 $yGVBN
V metal4 -25.0 $yINB $yGINB 0.4
stack -25.0 $yINB 3 4
stack -25.0 $yGINB 3 4
H metal3 -25.15 -23.85 $yINB
L VBN metal3 -10 $yVBN
L INJEN metal3 -2 $yGINJ
L VDDD metal3 6.5 $yVDDD

# ---- VSS spines on the left and right edges (Metal1) ---------------------------------------
V metal1 -36.0 $ytS [expr {$yF-5.6}] 1.0
V metal1 36.0 [expr {$yT2-5.8}] [expr {$yF-5.6}] 1.0
H metal1 -36.5 -34.5 [expr {$yF-6.3}] 0.4
H metal1 34.5 36.5 [expr {$yF-6.3}] 0.4
L VSS metal1 -36.0 0

# ---- EXTBlock over the loads, and write ----------------------------------------------------
select top cell
property MASKHINTS_EXTBLOCK $hints
file mkdir $out
gds write $out/xor.gds
quit -noprompt
