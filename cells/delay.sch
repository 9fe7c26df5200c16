v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay: two CML buffers that delay the data by 0.5 UI (51 ps) from the EX-OR lower (B) input to its upper (A) input. In at L1, out at L0 (collectors of the second stage, for the EX-OR upper quad). Each stage 1 mA into 250 ohm (250 mV), its delay set by a MIM capacitor on each collector; a follower between the stages brings L0 back to L1.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -540 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -700 -450 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -700 -420 0 0 {name=p7 lab=VBN}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=VBH}
T {Stage 1: L1 in, collectors Y1P/Y1N} -600 -400 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -500 -280 0 0 {name=R11 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -310 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -500 -250 0 0 {name=l2 lab=Y1N}
T {load 250 ohm} -460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 -280 0 0 {name=R12 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=Y1P}
T {load 250 ohm} -40 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 -280 0 0 {name=C11 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -310 0 0 {name=l5 lab=Y1N}
C {lab_pin.sym} 340 -250 0 0 {name=l6 lab=VSS}
T {delay capacitor 112 fF: 0.69 x 250 ohm x 112 fF + the pair own delay = 25 ps a stage} 380 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 -280 0 0 {name=C12 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -310 0 0 {name=l7 lab=Y1P}
C {lab_pin.sym} 760 -250 0 0 {name=l8 lab=VSS}
T {delay capacitor 112 fF: 0.69 x 250 ohm x 112 fF + the pair own delay = 25 ps a stage} 800 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 -280 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -310 0 0 {name=l9 lab=Y1N}
C {lab_pin.sym} 1160 -280 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1200 -250 0 0 {name=l11 lab=E1}
C {lab_pin.sym} 1200 -280 0 0 {name=l12 lab=VSS}
T {pair, Nx=1} 1220 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 -280 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -310 0 0 {name=l13 lab=Y1P}
C {lab_pin.sym} 1580 -280 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1620 -250 0 0 {name=l15 lab=E1}
C {lab_pin.sym} 1620 -280 0 0 {name=l16 lab=VSS}
T {pair} 1640 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=MT1 l=1u w=470u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -110 0 0 {name=l17 lab=E1}
C {lab_pin.sym} -520 -80 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} -480 -50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -480 -80 0 0 {name=l20 lab=VSS}
T {1 mA at VBN: w = 470u, not 600u, since the tail sits at 0.76 V where the l = 1u device gives 28 % more than the VBN diode at 0.31 V} -460 -40 0 0 0.15 0.15 {}
T {Follower pair: Y1 (L0) to Z1 (L1), 0.4 mA each} -600 200 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 320 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 290 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} -520 320 0 0 {name=l22 lab=Y1P}
C {lab_pin.sym} -480 350 0 0 {name=l23 lab=Z1P}
C {lab_pin.sym} -480 320 0 0 {name=l24 lab=VSS}
T {follower} -460 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 320 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 290 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} -100 320 0 0 {name=l26 lab=Y1N}
C {lab_pin.sym} -60 350 0 0 {name=l27 lab=Z1N}
C {lab_pin.sym} -60 320 0 0 {name=l28 lab=VSS}
T {follower} -40 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 320 0 0 {name=MF1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l29 lab=Z1P}
C {lab_pin.sym} 320 320 0 0 {name=l30 lab=VBH}
C {lab_pin.sym} 360 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 360 320 0 0 {name=l32 lab=VSS}
T {0.4 mA at VBH} 380 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 320 0 0 {name=MF2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 290 0 0 {name=l33 lab=Z1N}
C {lab_pin.sym} 740 320 0 0 {name=l34 lab=VBH}
C {lab_pin.sym} 780 350 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 780 320 0 0 {name=l36 lab=VSS}
T {0.4 mA at VBH} 800 360 0 0 0.15 0.15 {}
T {Stage 2: L1 in, collectors are the outputs OUTP/OUTN at L0} -600 600 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -500 720 0 0 {name=R21 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 690 0 0 {name=l37 lab=VCC}
C {lab_pin.sym} -500 750 0 0 {name=l38 lab=OUTN}
T {load 250 ohm} -460 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 720 0 0 {name=R22 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 690 0 0 {name=l39 lab=VCC}
C {lab_pin.sym} -80 750 0 0 {name=l40 lab=OUTP}
T {load 250 ohm} -40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 720 0 0 {name=C21 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 340 750 0 0 {name=l42 lab=VSS}
T {delay capacitor 112 fF: 0.69 x 250 ohm x 112 fF + the pair own delay = 25 ps a stage} 380 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 720 0 0 {name=C22 model=cap_cmim w=8.6e-6 l=8.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 690 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 760 750 0 0 {name=l44 lab=VSS}
T {delay capacitor 112 fF: 0.69 x 250 ohm x 112 fF + the pair own delay = 25 ps a stage} 800 760 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 720 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 690 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 1160 720 0 0 {name=l46 lab=Z1P}
C {lab_pin.sym} 1200 750 0 0 {name=l47 lab=E2}
C {lab_pin.sym} 1200 720 0 0 {name=l48 lab=VSS}
T {pair, Nx=1} 1220 760 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 720 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 690 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 1580 720 0 0 {name=l50 lab=Z1N}
C {lab_pin.sym} 1620 750 0 0 {name=l51 lab=E2}
C {lab_pin.sym} 1620 720 0 0 {name=l52 lab=VSS}
T {pair} 1640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 920 0 0 {name=MT2 l=1u w=470u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 890 0 0 {name=l53 lab=E2}
C {lab_pin.sym} -520 920 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} -480 950 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -480 920 0 0 {name=l56 lab=VSS}
T {1 mA at VBN, as MT1} -460 960 0 0 0.15 0.15 {}
