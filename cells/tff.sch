v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tff: free-running master-slave toggle flip-flop with its injection pair (Tanlock). Each latch: read pair and hold pair (upper level, L0 inputs), each over its own npn cascode whose base sits at VB1 = VCC - Vbe (the steering pair with balanced bases at the top of L1), so each latch has a read tail (TAILM, TAILS) and a hold tail (HOLDM, HOLDS). The DAC steers a fixed 1 mA per latch between read and hold: the static swing 1 mA x 250 ohm = 250 mV holds at every code (R2), and the self-oscillation frequency follows the read share a = I_read/(I_read+I_hold) and 1/(R C), not the absolute current. Injection pair (R4): tail TINJ, bases INP/INN (EX-OR output, L1); collector of INP into the master read tail, of INN into the slave read tail, so the idle state and the pulse state are mirror images. Followers: CKP/CKN from the slave (50 fF load each), CDP/CDN from the master (the divider), so both latches see the same load.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -540 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=TAILM}
C {iopin.sym} -700 -450 0 0 {name=p6 lab=HOLDM}
C {iopin.sym} -700 -420 0 0 {name=p7 lab=TAILS}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=HOLDS}
C {iopin.sym} -700 -360 0 0 {name=p9 lab=TINJ}
C {iopin.sym} -700 -330 0 0 {name=p10 lab=CKP}
C {iopin.sym} -700 -300 0 0 {name=p11 lab=CKN}
C {iopin.sym} -700 -270 0 0 {name=p12 lab=CDP}
C {iopin.sym} -700 -240 0 0 {name=p13 lab=CDN}
C {iopin.sym} -700 -210 0 0 {name=p14 lab=VBN}
C {iopin.sym} -700 -180 0 0 {name=p15 lab=VBH}
T {Master latch: inputs from the slave, crossed (SN to the P side), which makes the toggle} -600 -400 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -500 -280 0 0 {name=RM1 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -310 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -500 -250 0 0 {name=l2 lab=MP}
T {load, 250 ohm: 1 mA x 250 ohm = 250 mV static swing (w=2u for current density and matching)} -460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 -280 0 0 {name=RM2 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=MN}
T {load, as RM1} -40 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 -280 0 0 {name=CM1 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -310 0 0 {name=l5 lab=MP}
C {lab_pin.sym} 340 -250 0 0 {name=l6 lab=VSS}
T {timing capacitor, about 147 fF (9.9 um a side): smaller than the 162 fF before the pairs and followers became two units each, whose added junction capacitance took about 6 % off the frequency at code 64 (tff_fr, schematic, tt); sized with the drawn wiring so that the code reached stays near mid-range (R14)} 380 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 -280 0 0 {name=CM2 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -310 0 0 {name=l7 lab=MN}
C {lab_pin.sym} 760 -250 0 0 {name=l8 lab=VSS}
T {timing capacitor, as CM1} 800 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 -280 0 0 {name=QM1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -310 0 0 {name=l9a lab=MN}
C {lab_pin.sym} 1160 -280 0 0 {name=l10a lab=SN}
C {lab_pin.sym} 1200 -250 0 0 {name=l11a lab=ERM}
C {lab_pin.sym} 1200 -280 0 0 {name=l12a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 -280 0 0 {name=QM1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 -310 0 0 {name=l9b lab=MN}
C {lab_pin.sym} 1320 -280 0 0 {name=l10b lab=SN}
C {lab_pin.sym} 1360 -250 0 0 {name=l11b lab=ERM}
C {lab_pin.sym} 1360 -280 0 0 {name=l12b lab=VSS}
T {read pair, Nx=1: at most 0.7 mA, below peak fT, least capacitance; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1220 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 -280 0 0 {name=QM2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -310 0 0 {name=l13a lab=MP}
C {lab_pin.sym} 1580 -280 0 0 {name=l14a lab=SP}
C {lab_pin.sym} 1620 -250 0 0 {name=l15a lab=ERM}
C {lab_pin.sym} 1620 -280 0 0 {name=l16a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 -280 0 0 {name=QM2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 -310 0 0 {name=l13b lab=MP}
C {lab_pin.sym} 1740 -280 0 0 {name=l14b lab=SP}
C {lab_pin.sym} 1780 -250 0 0 {name=l15b lab=ERM}
C {lab_pin.sym} 1780 -280 0 0 {name=l16b lab=VSS}
T {read pair; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1640 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -500 -80 0 0 {name=QM3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -110 0 0 {name=l17a lab=MN}
C {lab_pin.sym} -520 -80 0 0 {name=l18a lab=MP}
C {lab_pin.sym} -480 -50 0 0 {name=l19a lab=EHM}
C {lab_pin.sym} -480 -80 0 0 {name=l20a lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 -80 0 0 {name=QM3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 -110 0 0 {name=l17b lab=MN}
C {lab_pin.sym} -360 -80 0 0 {name=l18b lab=MP}
C {lab_pin.sym} -320 -50 0 0 {name=l19b lab=EHM}
C {lab_pin.sym} -320 -80 0 0 {name=l20b lab=VSS}
T {hold pair, cross-coupled, Nx=1; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 -80 0 0 {name=QM4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 -110 0 0 {name=l21a lab=MP}
C {lab_pin.sym} -100 -80 0 0 {name=l22a lab=MN}
C {lab_pin.sym} -60 -50 0 0 {name=l23a lab=EHM}
C {lab_pin.sym} -60 -80 0 0 {name=l24a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 -80 0 0 {name=QM4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -110 0 0 {name=l21b lab=MP}
C {lab_pin.sym} 60 -80 0 0 {name=l22b lab=MN}
C {lab_pin.sym} 100 -50 0 0 {name=l23b lab=EHM}
C {lab_pin.sym} 100 -80 0 0 {name=l24b lab=VSS}
T {hold pair; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 340 -80 0 0 {name=QCM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -110 0 0 {name=l25 lab=ERM}
C {lab_pin.sym} 320 -80 0 0 {name=l26 lab=VB1}
C {lab_pin.sym} 360 -50 0 0 {name=l27 lab=TAILM}
C {lab_pin.sym} 360 -80 0 0 {name=l28 lab=VSS}
T {read cascode (steering device, base at VB1): holds the DAC output near VCC - 2 Vbe} 380 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 760 -80 0 0 {name=QCM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -110 0 0 {name=l29 lab=EHM}
C {lab_pin.sym} 740 -80 0 0 {name=l30 lab=VB1}
C {lab_pin.sym} 780 -50 0 0 {name=l31 lab=HOLDM}
C {lab_pin.sym} 780 -80 0 0 {name=l32 lab=VSS}
T {hold cascode, base at VB1} 800 -40 0 0 0.15 0.15 {}
T {Slave latch: inputs from the master} -600 200 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -500 320 0 0 {name=RS1 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 290 0 0 {name=l33 lab=VCC}
C {lab_pin.sym} -500 350 0 0 {name=l34 lab=SP}
T {load, 250 ohm: 1 mA x 250 ohm = 250 mV static swing (w=2u for current density and matching)} -460 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 320 0 0 {name=RS2 w=2e-6 l=1.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 290 0 0 {name=l35 lab=VCC}
C {lab_pin.sym} -80 350 0 0 {name=l36 lab=SN}
T {load, as RS1} -40 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 320 0 0 {name=CS1 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 340 350 0 0 {name=l38 lab=VSS}
T {timing capacitor, about 147 fF (9.9 um a side): smaller than the 162 fF before the pairs and followers became two units each, whose added junction capacitance took about 6 % off the frequency at code 64 (tff_fr, schematic, tt); sized with the drawn wiring so that the code reached stays near mid-range (R14)} 380 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 320 0 0 {name=CS2 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 290 0 0 {name=l39 lab=SN}
C {lab_pin.sym} 760 350 0 0 {name=l40 lab=VSS}
T {timing capacitor, as CS1} 800 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1180 320 0 0 {name=QS1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 290 0 0 {name=l41a lab=SN}
C {lab_pin.sym} 1160 320 0 0 {name=l42a lab=MP}
C {lab_pin.sym} 1200 350 0 0 {name=l43a lab=ERS}
C {lab_pin.sym} 1200 320 0 0 {name=l44a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1340 320 0 0 {name=QS1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 290 0 0 {name=l41b lab=SN}
C {lab_pin.sym} 1320 320 0 0 {name=l42b lab=MP}
C {lab_pin.sym} 1360 350 0 0 {name=l43b lab=ERS}
C {lab_pin.sym} 1360 320 0 0 {name=l44b lab=VSS}
T {read pair, Nx=1: at most 0.7 mA, below peak fT, least capacitance; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1220 380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 320 0 0 {name=QS2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 290 0 0 {name=l45a lab=SP}
C {lab_pin.sym} 1580 320 0 0 {name=l46a lab=MN}
C {lab_pin.sym} 1620 350 0 0 {name=l47a lab=ERS}
C {lab_pin.sym} 1620 320 0 0 {name=l48a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 320 0 0 {name=QS2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 290 0 0 {name=l45b lab=SP}
C {lab_pin.sym} 1740 320 0 0 {name=l46b lab=MN}
C {lab_pin.sym} 1780 350 0 0 {name=l47b lab=ERS}
C {lab_pin.sym} 1780 320 0 0 {name=l48b lab=VSS}
T {read pair; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 1640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -500 520 0 0 {name=QS3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 490 0 0 {name=l49a lab=SN}
C {lab_pin.sym} -520 520 0 0 {name=l50a lab=SP}
C {lab_pin.sym} -480 550 0 0 {name=l51a lab=EHS}
C {lab_pin.sym} -480 520 0 0 {name=l52a lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 520 0 0 {name=QS3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 490 0 0 {name=l49b lab=SN}
C {lab_pin.sym} -360 520 0 0 {name=l50b lab=SP}
C {lab_pin.sym} -320 550 0 0 {name=l51b lab=EHS}
C {lab_pin.sym} -320 520 0 0 {name=l52b lab=VSS}
T {hold pair, cross-coupled, Nx=1; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -460 580 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 520 0 0 {name=QS4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 490 0 0 {name=l53a lab=SP}
C {lab_pin.sym} -100 520 0 0 {name=l54a lab=SN}
C {lab_pin.sym} -60 550 0 0 {name=l55a lab=EHS}
C {lab_pin.sym} -60 520 0 0 {name=l56a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 520 0 0 {name=QS4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 490 0 0 {name=l53b lab=SP}
C {lab_pin.sym} 60 520 0 0 {name=l54b lab=SN}
C {lab_pin.sym} 100 550 0 0 {name=l55b lab=EHS}
C {lab_pin.sym} 100 520 0 0 {name=l56b lab=VSS}
T {hold pair; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 340 520 0 0 {name=QCS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 490 0 0 {name=l57 lab=ERS}
C {lab_pin.sym} 320 520 0 0 {name=l58 lab=VB1}
C {lab_pin.sym} 360 550 0 0 {name=l59 lab=TAILS}
C {lab_pin.sym} 360 520 0 0 {name=l60 lab=VSS}
T {read cascode (steering device, base at VB1): holds the DAC output near VCC - 2 Vbe} 380 560 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 760 520 0 0 {name=QCS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 490 0 0 {name=l61 lab=EHS}
C {lab_pin.sym} 740 520 0 0 {name=l62 lab=VB1}
C {lab_pin.sym} 780 550 0 0 {name=l63 lab=HOLDS}
C {lab_pin.sym} 780 520 0 0 {name=l64 lab=VSS}
T {hold cascode, base at VB1} 800 560 0 0 0.15 0.15 {}
T {VB1 = VCC - Vbe: top of L1, the balanced bases of the steering devices} -600 800 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 920 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 890 0 0 {name=l65 lab=VCC}
C {lab_pin.sym} -520 920 0 0 {name=l66 lab=VCC}
C {lab_pin.sym} -480 950 0 0 {name=l67 lab=VB1}
C {lab_pin.sym} -480 920 0 0 {name=l68 lab=VSS}
T {diode from VCC: VB1 one Vbe down} -460 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 920 0 0 {name=MB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 890 0 0 {name=l69 lab=VB1}
C {lab_pin.sym} -100 920 0 0 {name=l70 lab=VBH}
C {lab_pin.sym} -60 950 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -60 920 0 0 {name=l72 lab=VSS}
T {100 uA sink at VBH; HV since VB1 sits near 1.6-1.8 V} -40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 920 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 890 0 0 {name=l73 lab=VB1}
C {lab_pin.sym} 340 950 0 0 {name=l74 lab=VSS}
T {300 fF: holds VB1 against the cascodes base current steps} 380 960 0 0 0.15 0.15 {}
T {Injection pair (R4): INP high (EX-OR pulse) steers TINJ into the master read tail, INN high (idle) into the slave read tail} -600 1200 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 1320 0 0 {name=QI1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 1290 0 0 {name=l75a lab=ERM}
C {lab_pin.sym} -520 1320 0 0 {name=l76a lab=INP}
C {lab_pin.sym} -480 1350 0 0 {name=l77a lab=TINJ}
C {lab_pin.sym} -480 1320 0 0 {name=l78a lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 1320 0 0 {name=QI1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 1290 0 0 {name=l75b lab=ERM}
C {lab_pin.sym} -360 1320 0 0 {name=l76b lab=INP}
C {lab_pin.sym} -320 1350 0 0 {name=l77b lab=TINJ}
C {lab_pin.sym} -320 1320 0 0 {name=l78b lab=VSS}
T {injection, Nx=1: 0.1 mA; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -460 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 1320 0 0 {name=QI2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 1290 0 0 {name=l79a lab=ERS}
C {lab_pin.sym} -100 1320 0 0 {name=l80a lab=INN}
C {lab_pin.sym} -60 1350 0 0 {name=l81a lab=TINJ}
C {lab_pin.sym} -60 1320 0 0 {name=l82a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 1320 0 0 {name=QI2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 1290 0 0 {name=l79b lab=ERS}
C {lab_pin.sym} 60 1320 0 0 {name=l80b lab=INN}
C {lab_pin.sym} 100 1350 0 0 {name=l81b lab=TINJ}
C {lab_pin.sym} 100 1320 0 0 {name=l82b lab=VSS}
T {injection, mirror image of QI1; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -40 1380 0 0 0.15 0.15 {}
T {Output followers: L0 to L1. CKP/CKN from the slave into 50 fF each; CDP/CDN from the master into the divider} -600 1600 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -500 1720 0 0 {name=QF1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 1690 0 0 {name=l83a lab=VCC}
C {lab_pin.sym} -520 1720 0 0 {name=l84a lab=SP}
C {lab_pin.sym} -480 1750 0 0 {name=l85a lab=CKP}
C {lab_pin.sym} -480 1720 0 0 {name=l86a lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 1720 0 0 {name=QF1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 1690 0 0 {name=l83b lab=VCC}
C {lab_pin.sym} -360 1720 0 0 {name=l84b lab=SP}
C {lab_pin.sym} -320 1750 0 0 {name=l85b lab=CKP}
C {lab_pin.sym} -320 1720 0 0 {name=l86b lab=VSS}
T {follower, Nx=1; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -460 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -80 1720 0 0 {name=QF2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -60 1690 0 0 {name=l87a lab=VCC}
C {lab_pin.sym} -100 1720 0 0 {name=l88a lab=SN}
C {lab_pin.sym} -60 1750 0 0 {name=l89a lab=CKN}
C {lab_pin.sym} -60 1720 0 0 {name=l90a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 80 1720 0 0 {name=QF2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 1690 0 0 {name=l87b lab=VCC}
C {lab_pin.sym} 60 1720 0 0 {name=l88b lab=SN}
C {lab_pin.sym} 100 1750 0 0 {name=l89b lab=CKN}
C {lab_pin.sym} 100 1720 0 0 {name=l90b lab=VSS}
T {follower; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} -40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 340 1720 0 0 {name=QF3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 1690 0 0 {name=l91a lab=VCC}
C {lab_pin.sym} 320 1720 0 0 {name=l92a lab=MP}
C {lab_pin.sym} 360 1750 0 0 {name=l93a lab=CDP}
C {lab_pin.sym} 360 1720 0 0 {name=l94a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 1720 0 0 {name=QF3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1690 0 0 {name=l91b lab=VCC}
C {lab_pin.sym} 480 1720 0 0 {name=l92b lab=MP}
C {lab_pin.sym} 520 1750 0 0 {name=l93b lab=CDP}
C {lab_pin.sym} 520 1720 0 0 {name=l94b lab=VSS}
T {follower; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 380 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 760 1720 0 0 {name=QF4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 1690 0 0 {name=l95a lab=VCC}
C {lab_pin.sym} 740 1720 0 0 {name=l96a lab=MN}
C {lab_pin.sym} 780 1750 0 0 {name=l97a lab=CDN}
C {lab_pin.sym} 780 1720 0 0 {name=l98a lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 1720 0 0 {name=QF4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 1690 0 0 {name=l95b lab=VCC}
C {lab_pin.sym} 900 1720 0 0 {name=l96b lab=MN}
C {lab_pin.sym} 940 1750 0 0 {name=l97b lab=CDN}
C {lab_pin.sym} 940 1720 0 0 {name=l98b lab=VSS}
T {follower; two units A and B (R20, R22): the kit draws an npn13G2's mismatch once an instance, so two a device halve the pair's offset variance and let the layout put the pair on one centroid} 800 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1720 0 0 {name=MF1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1690 0 0 {name=l99 lab=CKP}
C {lab_pin.sym} 1160 1720 0 0 {name=l100 lab=VBH}
C {lab_pin.sym} 1200 1750 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1200 1720 0 0 {name=l102 lab=VSS}
T {0.4 mA at VBH: slews 50 fF by 250 mV in 31 ps; HV since CKP sits near 1.6 V} 1220 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1720 0 0 {name=MF2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1690 0 0 {name=l103 lab=CKN}
C {lab_pin.sym} 1580 1720 0 0 {name=l104 lab=VBH}
C {lab_pin.sym} 1620 1750 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1620 1720 0 0 {name=l106 lab=VSS}
T {0.4 mA, as MF1} 1640 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1920 0 0 {name=MF3 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1890 0 0 {name=l107 lab=CDP}
C {lab_pin.sym} -520 1920 0 0 {name=l108 lab=VBH}
C {lab_pin.sym} -480 1950 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} -480 1920 0 0 {name=l110 lab=VSS}
T {0.3 mA: the first divider stage is a lighter load} -460 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 1920 0 0 {name=MF4 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1890 0 0 {name=l111 lab=CDN}
C {lab_pin.sym} -100 1920 0 0 {name=l112 lab=VBH}
C {lab_pin.sym} -60 1950 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} -60 1920 0 0 {name=l114 lab=VSS}
T {0.3 mA, as MF3} -40 1960 0 0 0.15 0.15 {}
