v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xor: series-gated Gilbert EX-OR, the edge detector of Tanlock. A = DD (delayed data, L0) on the upper quad, B = D (data, L1) on the lower pair, output OUTP/OUTN at L1 through followers: OUTP high for 0.5 UI after every data edge. INJEN (CMOS, VDDD) chooses the tail: INJEN = 1, the Gilbert cell; INJEN = 0, a forcing device QZ that pulls XP low with the same current, so the output rests in its idle state (A = B, OUTP low) with idle levels and common mode. Both paths are symmetric for rising and falling data edges.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -700 -540 0 0 {name=p3 lab=VSS}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=AP}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=AN}
C {iopin.sym} -700 -450 0 0 {name=p6 lab=BP}
C {iopin.sym} -700 -420 0 0 {name=p7 lab=BN}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -700 -360 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -700 -330 0 0 {name=p10 lab=INJEN}
C {iopin.sym} -700 -300 0 0 {name=p11 lab=VBN}
C {iopin.sym} -700 -270 0 0 {name=p12 lab=VBH}
T {Loads and Gilbert cell (1 mA tail: 1 mA x 250 ohm = 250 mV swing)} -600 -400 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -500 -280 0 0 {name=R1 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -310 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -500 -250 0 0 {name=l2 lab=XP}
T {load 250 ohm, as in the T-F/F} -460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 -280 0 0 {name=R2 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=XN}
T {load 250 ohm} -40 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 340 -280 0 0 {name=QA1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -310 0 0 {name=l5a lab=XP}
C {lab_pin.sym} 320 -280 0 0 {name=l6a lab=AP}
C {lab_pin.sym} 360 -250 0 0 {name=l7a lab=E1}
C {lab_pin.sym} 360 -280 0 0 {name=l8a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -280 0 0 {name=QA1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -310 0 0 {name=l5b lab=XP}
C {lab_pin.sym} 480 -280 0 0 {name=l6b lab=AP}
C {lab_pin.sym} 520 -250 0 0 {name=l7b lab=E1}
C {lab_pin.sym} 520 -280 0 0 {name=l8b lab=VSS}
T {upper quad, Nx=1: 1 mA at most. A = B pulls XP low (OUTP low: idle); two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 380 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 760 -280 0 0 {name=QA2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -310 0 0 {name=l9a lab=XN}
C {lab_pin.sym} 740 -280 0 0 {name=l10a lab=AN}
C {lab_pin.sym} 780 -250 0 0 {name=l11a lab=E1}
C {lab_pin.sym} 780 -280 0 0 {name=l12a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 -280 0 0 {name=QA2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -310 0 0 {name=l9b lab=XN}
C {lab_pin.sym} 900 -280 0 0 {name=l10b lab=AN}
C {lab_pin.sym} 940 -250 0 0 {name=l11b lab=E1}
C {lab_pin.sym} 940 -280 0 0 {name=l12b lab=VSS}
T {upper quad; two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 800 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 -280 0 0 {name=QA3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -310 0 0 {name=l13a lab=XN}
C {lab_pin.sym} 1160 -280 0 0 {name=l14a lab=AP}
C {lab_pin.sym} 1200 -250 0 0 {name=l15a lab=E2}
C {lab_pin.sym} 1200 -280 0 0 {name=l16a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 -280 0 0 {name=QA3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 -310 0 0 {name=l13b lab=XN}
C {lab_pin.sym} 1320 -280 0 0 {name=l14b lab=AP}
C {lab_pin.sym} 1360 -250 0 0 {name=l15b lab=E2}
C {lab_pin.sym} 1360 -280 0 0 {name=l16b lab=VSS}
T {upper quad; two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1220 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 -280 0 0 {name=QA4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -310 0 0 {name=l17a lab=XP}
C {lab_pin.sym} 1580 -280 0 0 {name=l18a lab=AN}
C {lab_pin.sym} 1620 -250 0 0 {name=l19a lab=E2}
C {lab_pin.sym} 1620 -280 0 0 {name=l20a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 -280 0 0 {name=QA4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 -310 0 0 {name=l17b lab=XP}
C {lab_pin.sym} 1740 -280 0 0 {name=l18b lab=AN}
C {lab_pin.sym} 1780 -250 0 0 {name=l19b lab=E2}
C {lab_pin.sym} 1780 -280 0 0 {name=l20b lab=VSS}
T {upper quad; two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1640 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -500 -80 0 0 {name=QB1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -110 0 0 {name=l21a lab=E1}
C {lab_pin.sym} -520 -80 0 0 {name=l22a lab=BP}
C {lab_pin.sym} -480 -50 0 0 {name=l23a lab=EX}
C {lab_pin.sym} -480 -80 0 0 {name=l24a lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 -80 0 0 {name=QB1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 -110 0 0 {name=l21b lab=E1}
C {lab_pin.sym} -360 -80 0 0 {name=l22b lab=BP}
C {lab_pin.sym} -320 -50 0 0 {name=l23b lab=EX}
C {lab_pin.sym} -320 -80 0 0 {name=l24b lab=VSS}
T {lower pair, Nx=1, bases at L1; two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 -80 0 0 {name=QB2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 -110 0 0 {name=l25a lab=E2}
C {lab_pin.sym} -100 -80 0 0 {name=l26a lab=BN}
C {lab_pin.sym} -60 -50 0 0 {name=l27a lab=EX}
C {lab_pin.sym} -60 -80 0 0 {name=l28a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 -80 0 0 {name=QB2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -110 0 0 {name=l25b lab=E2}
C {lab_pin.sym} 60 -80 0 0 {name=l26b lab=BN}
C {lab_pin.sym} 100 -50 0 0 {name=l27b lab=EX}
C {lab_pin.sym} 100 -80 0 0 {name=l28b lab=VSS}
T {lower pair; two units A and B (R20): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -40 -20 0 0 0.15 0.15 {}
T {INJEN = 0: forcing device QZ takes the tail current from XP (idle output). Its base VBZ = VCC - Vbe, the top of L1, like the lower pair high base} -600 200 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 320 0 0 {name=QZ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 290 0 0 {name=l29 lab=XP}
C {lab_pin.sym} -520 320 0 0 {name=l30 lab=VBZ}
C {lab_pin.sym} -480 350 0 0 {name=l31 lab=EZ}
C {lab_pin.sym} -480 320 0 0 {name=l32 lab=VSS}
T {forcing device, Nx=1, base at VBZ} -460 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 320 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 290 0 0 {name=l33 lab=VCC}
C {lab_pin.sym} -100 320 0 0 {name=l34 lab=VCC}
C {lab_pin.sym} -60 350 0 0 {name=l35 lab=VBZ}
C {lab_pin.sym} -60 320 0 0 {name=l36 lab=VSS}
T {diode: VBZ one Vbe below VCC} -40 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 320 0 0 {name=MD l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l37 lab=VBZ}
C {lab_pin.sym} 320 320 0 0 {name=l38 lab=VBH}
C {lab_pin.sym} 360 350 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 360 320 0 0 {name=l40 lab=VSS}
T {100 uA at VBH; HV since VBZ sits near 1.7 V} 380 360 0 0 0.15 0.15 {}
T {Tails: two LV nmos of 1 mA (w = 470u at VBN), one on at a time; their gates switch between VBN and VSS} -600 600 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 720 0 0 {name=MT1 l=1u w=470u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 690 0 0 {name=l41 lab=EX}
C {lab_pin.sym} -520 720 0 0 {name=l42 lab=G1}
C {lab_pin.sym} -480 750 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -480 720 0 0 {name=l44 lab=VSS}
T {Gilbert tail, 1 mA at VBN: w = 470u (not 600u) since the tail sits near 0.76 V, where l = 1u gives 28 % more than the VBN diode} -460 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 720 0 0 {name=MT2 l=1u w=470u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 690 0 0 {name=l45 lab=EZ}
C {lab_pin.sym} -100 720 0 0 {name=l46 lab=G2}
C {lab_pin.sym} -60 750 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -60 720 0 0 {name=l48 lab=VSS}
T {forcing tail, 1 mA at VBN, matched to MT1} -40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 720 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 690 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 320 720 0 0 {name=l50 lab=INJEN}
C {lab_pin.sym} 360 750 0 0 {name=l51 lab=G1}
C {lab_pin.sym} 360 720 0 0 {name=l52 lab=VSS}
T {pass: G1 = VBN when INJEN = 1} 380 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 720 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l53 lab=G1}
C {lab_pin.sym} 740 720 0 0 {name=l54 lab=INJENB}
C {lab_pin.sym} 780 750 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 780 720 0 0 {name=l56 lab=VSS}
T {pull-down: G1 = 0 when INJEN = 0} 800 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 720 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1160 720 0 0 {name=l58 lab=INJENB}
C {lab_pin.sym} 1200 750 0 0 {name=l59 lab=G2}
C {lab_pin.sym} 1200 720 0 0 {name=l60 lab=VSS}
T {pass: G2 = VBN when INJEN = 0} 1220 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l61 lab=G2}
C {lab_pin.sym} 1580 720 0 0 {name=l62 lab=INJEN}
C {lab_pin.sym} 1620 750 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l64 lab=VSS}
T {pull-down: G2 = 0 when INJEN = 1} 1640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 920 0 0 {name=MK1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 890 0 0 {name=l65 lab=EX}
C {lab_pin.sym} -520 920 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} -480 950 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} -480 920 0 0 {name=l68 lab=VSS}
T {5 uA keep-alive: the off path never falls to zero current (HBT self-heating model stalls there)} -460 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 920 0 0 {name=MK2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 890 0 0 {name=l69 lab=EZ}
C {lab_pin.sym} -100 920 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} -60 950 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -60 920 0 0 {name=l72 lab=VSS}
T {5 uA keep-alive, as MK1; 1.3 mV on XP, negligible} -40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 920 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 890 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} 320 920 0 0 {name=l74 lab=INJEN}
C {lab_pin.sym} 360 950 0 0 {name=l75 lab=INJENB}
C {lab_pin.sym} 360 920 0 0 {name=l76 lab=VDDD}
T {INJEN inverter on VDDD} 380 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 920 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 890 0 0 {name=l77 lab=INJENB}
C {lab_pin.sym} 740 920 0 0 {name=l78 lab=INJEN}
C {lab_pin.sym} 780 950 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 780 920 0 0 {name=l80 lab=VSS}
T {INJEN inverter on VDDD} 800 960 0 0 0.15 0.15 {}
T {Output followers: L0 to L1, 0.5 mA each into the injection pair bases and wire} -600 1200 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 1320 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 1290 0 0 {name=l81 lab=VCC}
C {lab_pin.sym} -520 1320 0 0 {name=l82 lab=XP}
C {lab_pin.sym} -480 1350 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} -480 1320 0 0 {name=l84 lab=VSS}
T {follower, Nx=1} -460 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 1320 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 1290 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} -100 1320 0 0 {name=l86 lab=XN}
C {lab_pin.sym} -60 1350 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} -60 1320 0 0 {name=l88 lab=VSS}
T {follower} -40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1320 0 0 {name=MF1 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1290 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 320 1320 0 0 {name=l90 lab=VBH}
C {lab_pin.sym} 360 1350 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 360 1320 0 0 {name=l92 lab=VSS}
T {0.5 mA at VBH; HV since OUTP sits near 1.6 V} 380 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1320 0 0 {name=MF2 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 740 1320 0 0 {name=l94 lab=VBH}
C {lab_pin.sym} 780 1350 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 780 1320 0 0 {name=l96 lab=VSS}
T {0.5 mA at VBH} 800 1360 0 0 0.15 0.15 {}
