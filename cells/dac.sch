v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tanlock dac: 7-bit current-steering tail DAC for the T-F/F (R2, R3, R9, R10).
Per latch a fixed 1.00 mA: read = 0.519 mA + code x LSB, hold = 0.481 mA - code x LSB (LSB = 1.451 uA,
span 127 LSB = 0.184 mA: the read share 0.519-0.703 covers the five corners with 3 sigma of mismatch, extracted core,
R11 and R14; README). TINJ = 0.10 mA from the same unit device. All outputs sink; full scale 2.1 mA.
Every fixed current device is a whole number of unit fingers (w = 1.5u, l = 8u, sg13_lv_nmos, 1.136 uA each),
the steered bits' fingers are 1.915u wide (1.451 uA each), all gated by VG, which a replica loop sets so that
an 88-finger replica sinks the reference (100 uA from VBN).
Why not a plain long-L source (R10's plan): in this kit a 4u..16u sg13_lv_nmos still moves 7-19 % from 0.25 V
to 0.8 V, and a plain cascode fits 0.25 V only to 3 % (doc/failures.md). So every output is a regulated cascode:
an OTA holds its summing node at VREF = 0.12 V, the units' drains never move, and the replica sits at the same
0.12 V, so the copy is exact though the units sit near their knee. Unit overdrive < 0.12 V (weak/moderate inversion).} -1400 -1300 0 0 0.25 0.25 {}
C {iopin.sym} -1400 -1050 0 0 {name=p1 lab=VCC}
C {iopin.sym} -1400 -1020 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -1400 -990 0 0 {name=p3 lab=VSS}
C {iopin.sym} -1400 -960 0 0 {name=p4 lab=CODE6}
C {iopin.sym} -1400 -930 0 0 {name=p5 lab=CODE5}
C {iopin.sym} -1400 -900 0 0 {name=p6 lab=CODE4}
C {iopin.sym} -1400 -870 0 0 {name=p7 lab=CODE3}
C {iopin.sym} -1400 -840 0 0 {name=p8 lab=CODE2}
C {iopin.sym} -1400 -810 0 0 {name=p9 lab=CODE1}
C {iopin.sym} -1400 -780 0 0 {name=p10 lab=CODE0}
C {iopin.sym} -1400 -750 0 0 {name=p11 lab=TAILM}
C {iopin.sym} -1400 -720 0 0 {name=p12 lab=HOLDM}
C {iopin.sym} -1400 -690 0 0 {name=p13 lab=TAILS}
C {iopin.sym} -1400 -660 0 0 {name=p14 lab=HOLDS}
C {iopin.sym} -1400 -630 0 0 {name=p15 lab=TINJ}
C {iopin.sym} -1400 -600 0 0 {name=p16 lab=VBN}
T {Reference: MB copies the bias diode (same w=60u l=1u ng=6 at VBN): 100 uA. MBC (HV) holds MB's drain near VBN (R13):
its gate nbg is a replica stack, MBD on MBX at MBC's and MB's current densities, so nb1 = nbx ~ VBN (-26..+13 mV
over the corners, dacout), and MB's drain stays < 1.32 V although the HV pmos diode sits near VCC - 1 V.
MP1 diode, MP2 1:1 gives IREF into the gate line VG through MCR and the replica MR (a diode of its own: R16);
MP3 1:10 gives 10 uA into RREF (12 kohm) for VREF = 0.12 V, the summing-node voltage: low enough that
each cascode keeps 0.13 V at a 0.25 V output, high enough for the units (4 kT/q at 27 C is 0.10 V).
HV pmos l=2u: long for a copy that moves little with VCC; HV since their drains sit 1.5-2.5 V below VCC.
First cut: MBC's gate at VDDD left MB's drain at 0.21-0.52 V over corners against VBN at 0.24-0.37 V, so with
IREF = 100 uA a latch got 0.91 (ss_cold) to 1.20 mA (ff_cold); now 1.00-1.06 mA (dacout). Ratios (span, TINJ, master/slave) are exact.} -1100 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -300 0 0 {name=MB l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -330 0 0 {name=l1 lab=nb1}
C {lab_pin.sym} -1120 -300 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} -1080 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -1080 -300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -420 0 0 {name=MBC l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -450 0 0 {name=l5 lab=pd}
C {lab_pin.sym} -1120 -420 0 0 {name=l6 lab=nbg}
C {lab_pin.sym} -1080 -390 0 0 {name=l7 lab=nb1}
C {lab_pin.sym} -1080 -420 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -560 0 0 {name=MP1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -590 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} -1120 -560 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -1080 -530 0 0 {name=l11 lab=pd}
C {lab_pin.sym} -1080 -560 0 0 {name=l12 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -560 0 0 {name=MP2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -590 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} -920 -560 0 0 {name=l14 lab=pd}
C {lab_pin.sym} -880 -530 0 0 {name=l15 lab=vgo}
C {lab_pin.sym} -880 -560 0 0 {name=l16 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -560 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -590 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} -720 -560 0 0 {name=l18 lab=pd}
C {lab_pin.sym} -680 -530 0 0 {name=l19 lab=vref}
C {lab_pin.sym} -680 -560 0 0 {name=l20 lab=VCC}
C {sg13g2_pr/rppd.sym} -700 -400 0 0 {name=RREF w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -430 0 0 {name=l21 lab=vref}
C {lab_pin.sym} -700 -370 0 0 {name=l22 lab=VSS}
T {MR: replica, 88 unit fingers: sinks IREF at drain = VREF, so one 1.5u finger = 1.136 uA and one 1.915u steered finger = 1.451 uA (the LSB: 127 of them span a read share of 0.184, R11; step 18-25 MHz at the code reached, R12). 88, not 69: with 69 the macro found no operating point at ff_cold (R16)} -940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -240 0 0 {name=MR l=8u w=132u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 0 {name=l23 lab=xr}
C {lab_pin.sym} -920 -240 0 0 {name=l24 lab=VG}
C {lab_pin.sym} -880 -210 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -880 -240 0 0 {name=l26 lab=VSS}
T {MCR: the replica's cascode, as MCI (0.1 mA): IREF flows into VG through it, so VG is MR's own diode (one
Vgs, set by IREF with no loop) and the OTA only trims MR's drain to VREF; w=32u l=0.5u, ng=3 as MCI} -760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 -240 0 0 {name=MCR l=0.5u w=32u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -730 -270 0 0 {name=l467 lab=vgo}
C {lab_pin.sym} -770 -240 0 0 {name=l468 lab=gr}
C {lab_pin.sym} -730 -210 0 0 {name=l469 lab=xr}
C {lab_pin.sym} -730 -240 0 0 {name=l470 lab=VSS}
T {OTAs (six alike): HV pmos tail 20 uA (1:5 of MP1); LV pmos pair w=4u l=2u, strong inversion (Vsg ~0.75 V) so
the pair's source sits ~0.9 V and its output pmos stays saturated up to a 0.6 V cascode gate; well tied to the
source, so no LV terminal pair sees more than ~0.8 V. LV nmos mirror load w=2u. All l=2u (pair w=4u): at l=1u the
gain was ~6 (16 dB loop gain) and an output moved 2.0 % from 0.25 to 0.8 V at ff_hot (dacout, R10).
OREF: as the output OTAs, on MCR: holds the replica's drain xr at VREF. (First cut: OREF drove VG itself from xr,
non-inverting; with no DC path of its own VG sat near 0 V with every unit off and every T-F/F tail at zero current
through gmin stepping, and the whole chain's operating point failed at ff_cold: R16, doc/failures.md.)} -700 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -770 0 0 {name=MTR l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -800 0 0 {name=l27 lab=VCC}
C {lab_pin.sym} -520 -770 0 0 {name=l28 lab=pd}
C {lab_pin.sym} -480 -740 0 0 {name=l29 lab=tR}
C {lab_pin.sym} -480 -770 0 0 {name=l30 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -650 0 0 {name=MA1R l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -680 0 0 {name=l31 lab=tR}
C {lab_pin.sym} -600 -650 0 0 {name=l32 lab=vref}
C {lab_pin.sym} -560 -620 0 0 {name=l33 lab=aR}
C {lab_pin.sym} -560 -650 0 0 {name=l34 lab=tR}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -650 0 0 {name=MA2R l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -680 0 0 {name=l35 lab=tR}
C {lab_pin.sym} -440 -650 0 0 {name=l36 lab=xr}
C {lab_pin.sym} -400 -620 0 0 {name=l37 lab=or}
C {lab_pin.sym} -400 -650 0 0 {name=l38 lab=tR}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -530 0 0 {name=MA3R l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -560 0 0 {name=l39 lab=aR}
C {lab_pin.sym} -600 -530 0 0 {name=l40 lab=aR}
C {lab_pin.sym} -560 -500 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -560 -530 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -530 0 0 {name=MA4R l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -560 0 0 {name=l43 lab=or}
C {lab_pin.sym} -440 -530 0 0 {name=l44 lab=aR}
C {lab_pin.sym} -400 -500 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -400 -530 0 0 {name=l46 lab=VSS}
T {Output OTAs: summing node on the output side, inverting: node up -> cascode gate down -> node back down.
Pole at the cascode gate (~1 pF), dominant; the summing node's pole (gm_cas / C) is above 1 GHz.
Loop gain 16-21 dB, unity gain 13-35 MHz, margin 64-82 deg (bench stability, five corners, codes 0, 127).
Code 64 <-> 63 settled to 0.5 LSB in 6-13 ns (tt, ss_hot) with the first cut's l=1u OTAs; not rerun since.} -300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -770 0 0 {name=MTTM l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -800 0 0 {name=l47 lab=VCC}
C {lab_pin.sym} -120 -770 0 0 {name=l48 lab=pd}
C {lab_pin.sym} -80 -740 0 0 {name=l49 lab=tTM}
C {lab_pin.sym} -80 -770 0 0 {name=l50 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -650 0 0 {name=MA1TM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -680 0 0 {name=l51 lab=tTM}
C {lab_pin.sym} -200 -650 0 0 {name=l52 lab=vref}
C {lab_pin.sym} -160 -620 0 0 {name=l53 lab=aTM}
C {lab_pin.sym} -160 -650 0 0 {name=l54 lab=tTM}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -650 0 0 {name=MA2TM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -680 0 0 {name=l55 lab=tTM}
C {lab_pin.sym} -40 -650 0 0 {name=l56 lab=xtm}
C {lab_pin.sym} 0 -620 0 0 {name=l57 lab=otm}
C {lab_pin.sym} 0 -650 0 0 {name=l58 lab=tTM}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -530 0 0 {name=MA3TM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -560 0 0 {name=l59 lab=aTM}
C {lab_pin.sym} -200 -530 0 0 {name=l60 lab=aTM}
C {lab_pin.sym} -160 -500 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} -160 -530 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -530 0 0 {name=MA4TM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -560 0 0 {name=l63 lab=otm}
C {lab_pin.sym} -40 -530 0 0 {name=l64 lab=aTM}
C {lab_pin.sym} 0 -500 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 0 -530 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -380 0 0 {name=MCTM l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -410 0 0 {name=l67 lab=TAILM}
C {lab_pin.sym} 30 -380 0 0 {name=l68 lab=gtm}
C {lab_pin.sym} 70 -350 0 0 {name=l69 lab=xtm}
C {lab_pin.sym} 70 -380 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -770 0 0 {name=MTHM l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -800 0 0 {name=l71 lab=VCC}
C {lab_pin.sym} 230 -770 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 270 -740 0 0 {name=l73 lab=tHM}
C {lab_pin.sym} 270 -770 0 0 {name=l74 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 -650 0 0 {name=MA1HM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 -680 0 0 {name=l75 lab=tHM}
C {lab_pin.sym} 150 -650 0 0 {name=l76 lab=vref}
C {lab_pin.sym} 190 -620 0 0 {name=l77 lab=aHM}
C {lab_pin.sym} 190 -650 0 0 {name=l78 lab=tHM}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -650 0 0 {name=MA2HM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -680 0 0 {name=l79 lab=tHM}
C {lab_pin.sym} 310 -650 0 0 {name=l80 lab=xhm}
C {lab_pin.sym} 350 -620 0 0 {name=l81 lab=ohm}
C {lab_pin.sym} 350 -650 0 0 {name=l82 lab=tHM}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 -530 0 0 {name=MA3HM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -560 0 0 {name=l83 lab=aHM}
C {lab_pin.sym} 150 -530 0 0 {name=l84 lab=aHM}
C {lab_pin.sym} 190 -500 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 190 -530 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -530 0 0 {name=MA4HM l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -560 0 0 {name=l87 lab=ohm}
C {lab_pin.sym} 310 -530 0 0 {name=l88 lab=aHM}
C {lab_pin.sym} 350 -500 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 350 -530 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MCHM l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l91 lab=HOLDM}
C {lab_pin.sym} 380 -380 0 0 {name=l92 lab=ghm}
C {lab_pin.sym} 420 -350 0 0 {name=l93 lab=xhm}
C {lab_pin.sym} 420 -380 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -770 0 0 {name=MTTS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -800 0 0 {name=l95 lab=VCC}
C {lab_pin.sym} 580 -770 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 620 -740 0 0 {name=l97 lab=tTS}
C {lab_pin.sym} 620 -770 0 0 {name=l98 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -650 0 0 {name=MA1TS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -680 0 0 {name=l99 lab=tTS}
C {lab_pin.sym} 500 -650 0 0 {name=l100 lab=vref}
C {lab_pin.sym} 540 -620 0 0 {name=l101 lab=aTS}
C {lab_pin.sym} 540 -650 0 0 {name=l102 lab=tTS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -650 0 0 {name=MA2TS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -680 0 0 {name=l103 lab=tTS}
C {lab_pin.sym} 660 -650 0 0 {name=l104 lab=xts}
C {lab_pin.sym} 700 -620 0 0 {name=l105 lab=ots}
C {lab_pin.sym} 700 -650 0 0 {name=l106 lab=tTS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -530 0 0 {name=MA3TS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -560 0 0 {name=l107 lab=aTS}
C {lab_pin.sym} 500 -530 0 0 {name=l108 lab=aTS}
C {lab_pin.sym} 540 -500 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 540 -530 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -530 0 0 {name=MA4TS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -560 0 0 {name=l111 lab=ots}
C {lab_pin.sym} 660 -530 0 0 {name=l112 lab=aTS}
C {lab_pin.sym} 700 -500 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 700 -530 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -380 0 0 {name=MCTS l=0.5u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -410 0 0 {name=l115 lab=TAILS}
C {lab_pin.sym} 730 -380 0 0 {name=l116 lab=gts}
C {lab_pin.sym} 770 -350 0 0 {name=l117 lab=xts}
C {lab_pin.sym} 770 -380 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -770 0 0 {name=MTHS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -800 0 0 {name=l119 lab=VCC}
C {lab_pin.sym} 930 -770 0 0 {name=l120 lab=pd}
C {lab_pin.sym} 970 -740 0 0 {name=l121 lab=tHS}
C {lab_pin.sym} 970 -770 0 0 {name=l122 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 -650 0 0 {name=MA1HS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 -680 0 0 {name=l123 lab=tHS}
C {lab_pin.sym} 850 -650 0 0 {name=l124 lab=vref}
C {lab_pin.sym} 890 -620 0 0 {name=l125 lab=aHS}
C {lab_pin.sym} 890 -650 0 0 {name=l126 lab=tHS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -650 0 0 {name=MA2HS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 -680 0 0 {name=l127 lab=tHS}
C {lab_pin.sym} 1010 -650 0 0 {name=l128 lab=xhs}
C {lab_pin.sym} 1050 -620 0 0 {name=l129 lab=ohs}
C {lab_pin.sym} 1050 -650 0 0 {name=l130 lab=tHS}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 -530 0 0 {name=MA3HS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 -560 0 0 {name=l131 lab=aHS}
C {lab_pin.sym} 850 -530 0 0 {name=l132 lab=aHS}
C {lab_pin.sym} 890 -500 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 890 -530 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 -530 0 0 {name=MA4HS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -560 0 0 {name=l135 lab=ohs}
C {lab_pin.sym} 1010 -530 0 0 {name=l136 lab=aHS}
C {lab_pin.sym} 1050 -500 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1050 -530 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=MCHS l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 0 {name=l139 lab=HOLDS}
C {lab_pin.sym} 1080 -380 0 0 {name=l140 lab=ghs}
C {lab_pin.sym} 1120 -350 0 0 {name=l141 lab=xhs}
C {lab_pin.sym} 1120 -380 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -770 0 0 {name=MTI l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -800 0 0 {name=l143 lab=VCC}
C {lab_pin.sym} 1280 -770 0 0 {name=l144 lab=pd}
C {lab_pin.sym} 1320 -740 0 0 {name=l145 lab=tI}
C {lab_pin.sym} 1320 -770 0 0 {name=l146 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -650 0 0 {name=MA1I l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -680 0 0 {name=l147 lab=tI}
C {lab_pin.sym} 1200 -650 0 0 {name=l148 lab=vref}
C {lab_pin.sym} 1240 -620 0 0 {name=l149 lab=aI}
C {lab_pin.sym} 1240 -650 0 0 {name=l150 lab=tI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -650 0 0 {name=MA2I l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -680 0 0 {name=l151 lab=tI}
C {lab_pin.sym} 1360 -650 0 0 {name=l152 lab=xinj}
C {lab_pin.sym} 1400 -620 0 0 {name=l153 lab=oi}
C {lab_pin.sym} 1400 -650 0 0 {name=l154 lab=tI}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -530 0 0 {name=MA3I l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -560 0 0 {name=l155 lab=aI}
C {lab_pin.sym} 1200 -530 0 0 {name=l156 lab=aI}
C {lab_pin.sym} 1240 -500 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1240 -530 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -530 0 0 {name=MA4I l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -560 0 0 {name=l159 lab=oi}
C {lab_pin.sym} 1360 -530 0 0 {name=l160 lab=aI}
C {lab_pin.sym} 1400 -500 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1400 -530 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -380 0 0 {name=MCI l=0.5u w=32u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -410 0 0 {name=l163 lab=TINJ}
C {lab_pin.sym} 1430 -380 0 0 {name=l164 lab=gi}
C {lab_pin.sym} 1470 -350 0 0 {name=l165 lab=xinj}
C {lab_pin.sym} 1470 -380 0 0 {name=l166 lab=VSS}
T {Cascodes MCx, l=0.5u: wide so they stay in weak/moderate inversion (Vdsat ~0.1 V) and keep saturation with
0.13 V across them at a 0.25 V output: TAILM/S w=200u (<= 0.70 mA), HOLDM/S w=150u (<= 0.45 mA), TINJ w=32u.} -100 -300 0 0 0.2 0.2 {}
T {Fixed parts, each one device whose finger count alone sets it (1.5u fingers of 1.136 uA):
MFTM/MFTS read 457 -> 0.519 mA (f(code 0) 3 sigma below 4.8995 GHz at ff_cold and ff_hot); MFHM/MFHS hold 261 -> 0.297 mA
(+ 127 steered LSB of 1.451 uA at code 0 = 0.481 mA; 0.519 + 0.297 + 0.184 = 1.000 mA); MINJ 88 -> 0.100 mA, the replica's own size, so I_inj / I_latch is a width ratio at every code and corner (R3).} -1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 160 0 0 {name=MFTM l=8u w=685.5u ng=457 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 130 0 0 {name=l167 lab=xtm}
C {lab_pin.sym} -1020 160 0 0 {name=l168 lab=VG}
C {lab_pin.sym} -980 190 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} -980 160 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 160 0 0 {name=MFHM l=8u w=391.5u ng=261 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 130 0 0 {name=l171 lab=xhm}
C {lab_pin.sym} -800 160 0 0 {name=l172 lab=VG}
C {lab_pin.sym} -760 190 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} -760 160 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 160 0 0 {name=MFTS l=8u w=685.5u ng=457 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 130 0 0 {name=l175 lab=xts}
C {lab_pin.sym} -580 160 0 0 {name=l176 lab=VG}
C {lab_pin.sym} -540 190 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} -540 160 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 160 0 0 {name=MFHS l=8u w=391.5u ng=261 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 130 0 0 {name=l179 lab=xhs}
C {lab_pin.sym} -360 160 0 0 {name=l180 lab=VG}
C {lab_pin.sym} -320 190 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} -320 160 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 160 0 0 {name=MINJ l=8u w=132u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 130 0 0 {name=l183 lab=xinj}
C {lab_pin.sym} -140 160 0 0 {name=l184 lab=VG}
C {lab_pin.sym} -100 190 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} -100 160 0 0 {name=l186 lab=VSS}
T {Steered bits: bit k is ONE instance of 2^k fingers (w = 2^k x 1.915u, ng = 2^k), chosen over 2^k separate
units: the kit's mismatch sigma goes as 1/sqrt(w l), so its sigma equals that of 2^k independent units, and the
finger width is the same in every bit so the binary ratio is exact; 1.915u against the replica's 1.5u sets the LSB. Master (m) and slave (s) bits are separate instances.
Switches l=0.13u, w = 2^k x 0.5u: gate at VDDD, source at ~0.12 V, so ~0.45 V overdrive even at 1.08 V; drop
<= 3 mV at every bit (same per finger), off side at Vgs = -0.12 V. Read switch on CODEk, hold switch on its complement.
Drivers: two inverters a bit on VDDD (n 0.5u, p 1u, l=0.13u): cbk = not CODEk, ctk = CODEk; edges ~1 ns into
<= 0.2 pF of switch gates. Whole bit settles through the cascode loops (~50 MHz) in well under 100 ns.} -1100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 650 0 0 {name=MDP1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 620 0 0 {name=l187 lab=VDDD}
C {lab_pin.sym} -1020 650 0 0 {name=l188 lab=CODE0}
C {lab_pin.sym} -980 680 0 0 {name=l189 lab=cb0}
C {lab_pin.sym} -980 650 0 0 {name=l190 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 750 0 0 {name=MDN1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 720 0 0 {name=l191 lab=cb0}
C {lab_pin.sym} -1020 750 0 0 {name=l192 lab=CODE0}
C {lab_pin.sym} -980 780 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} -980 750 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 650 0 0 {name=MDP2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 620 0 0 {name=l195 lab=VDDD}
C {lab_pin.sym} -870 650 0 0 {name=l196 lab=cb0}
C {lab_pin.sym} -830 680 0 0 {name=l197 lab=ct0}
C {lab_pin.sym} -830 650 0 0 {name=l198 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 750 0 0 {name=MDN2_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 720 0 0 {name=l199 lab=ct0}
C {lab_pin.sym} -870 750 0 0 {name=l200 lab=cb0}
C {lab_pin.sym} -830 780 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} -830 750 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 950 0 0 {name=MSRm0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 920 0 0 {name=l203 lab=xtm}
C {lab_pin.sym} -1020 950 0 0 {name=l204 lab=ct0}
C {lab_pin.sym} -980 980 0 0 {name=l205 lab=um0}
C {lab_pin.sym} -980 950 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 950 0 0 {name=MSHm0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 920 0 0 {name=l207 lab=xhm}
C {lab_pin.sym} -870 950 0 0 {name=l208 lab=cb0}
C {lab_pin.sym} -830 980 0 0 {name=l209 lab=um0}
C {lab_pin.sym} -830 950 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -925 1100 0 0 {name=MUm0 l=8u w=1.915u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -905 1070 0 0 {name=l211 lab=um0}
C {lab_pin.sym} -945 1100 0 0 {name=l212 lab=VG}
C {lab_pin.sym} -905 1130 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} -905 1100 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1300 0 0 {name=MSRs0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1270 0 0 {name=l215 lab=xts}
C {lab_pin.sym} -1020 1300 0 0 {name=l216 lab=ct0}
C {lab_pin.sym} -980 1330 0 0 {name=l217 lab=us0}
C {lab_pin.sym} -980 1300 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 1300 0 0 {name=MSHs0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 1270 0 0 {name=l219 lab=xhs}
C {lab_pin.sym} -870 1300 0 0 {name=l220 lab=cb0}
C {lab_pin.sym} -830 1330 0 0 {name=l221 lab=us0}
C {lab_pin.sym} -830 1300 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -925 1450 0 0 {name=MUs0 l=8u w=1.915u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -905 1420 0 0 {name=l223 lab=us0}
C {lab_pin.sym} -945 1450 0 0 {name=l224 lab=VG}
C {lab_pin.sym} -905 1480 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} -905 1450 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -670 650 0 0 {name=MDP1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -650 620 0 0 {name=l227 lab=VDDD}
C {lab_pin.sym} -690 650 0 0 {name=l228 lab=CODE1}
C {lab_pin.sym} -650 680 0 0 {name=l229 lab=cb1}
C {lab_pin.sym} -650 650 0 0 {name=l230 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 750 0 0 {name=MDN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 720 0 0 {name=l231 lab=cb1}
C {lab_pin.sym} -690 750 0 0 {name=l232 lab=CODE1}
C {lab_pin.sym} -650 780 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} -650 750 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 650 0 0 {name=MDP2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 620 0 0 {name=l235 lab=VDDD}
C {lab_pin.sym} -540 650 0 0 {name=l236 lab=cb1}
C {lab_pin.sym} -500 680 0 0 {name=l237 lab=ct1}
C {lab_pin.sym} -500 650 0 0 {name=l238 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 750 0 0 {name=MDN2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 720 0 0 {name=l239 lab=ct1}
C {lab_pin.sym} -540 750 0 0 {name=l240 lab=cb1}
C {lab_pin.sym} -500 780 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} -500 750 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 950 0 0 {name=MSRm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 920 0 0 {name=l243 lab=xtm}
C {lab_pin.sym} -690 950 0 0 {name=l244 lab=ct1}
C {lab_pin.sym} -650 980 0 0 {name=l245 lab=um1}
C {lab_pin.sym} -650 950 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 950 0 0 {name=MSHm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 920 0 0 {name=l247 lab=xhm}
C {lab_pin.sym} -540 950 0 0 {name=l248 lab=cb1}
C {lab_pin.sym} -500 980 0 0 {name=l249 lab=um1}
C {lab_pin.sym} -500 950 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -595 1100 0 0 {name=MUm1 l=8u w=3.83u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -575 1070 0 0 {name=l251 lab=um1}
C {lab_pin.sym} -615 1100 0 0 {name=l252 lab=VG}
C {lab_pin.sym} -575 1130 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} -575 1100 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 1300 0 0 {name=MSRs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 1270 0 0 {name=l255 lab=xts}
C {lab_pin.sym} -690 1300 0 0 {name=l256 lab=ct1}
C {lab_pin.sym} -650 1330 0 0 {name=l257 lab=us1}
C {lab_pin.sym} -650 1300 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1300 0 0 {name=MSHs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 1270 0 0 {name=l259 lab=xhs}
C {lab_pin.sym} -540 1300 0 0 {name=l260 lab=cb1}
C {lab_pin.sym} -500 1330 0 0 {name=l261 lab=us1}
C {lab_pin.sym} -500 1300 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -595 1450 0 0 {name=MUs1 l=8u w=3.83u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -575 1420 0 0 {name=l263 lab=us1}
C {lab_pin.sym} -615 1450 0 0 {name=l264 lab=VG}
C {lab_pin.sym} -575 1480 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} -575 1450 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 650 0 0 {name=MDP1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 620 0 0 {name=l267 lab=VDDD}
C {lab_pin.sym} -360 650 0 0 {name=l268 lab=CODE2}
C {lab_pin.sym} -320 680 0 0 {name=l269 lab=cb2}
C {lab_pin.sym} -320 650 0 0 {name=l270 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 750 0 0 {name=MDN1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 720 0 0 {name=l271 lab=cb2}
C {lab_pin.sym} -360 750 0 0 {name=l272 lab=CODE2}
C {lab_pin.sym} -320 780 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} -320 750 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -190 650 0 0 {name=MDP2_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 620 0 0 {name=l275 lab=VDDD}
C {lab_pin.sym} -210 650 0 0 {name=l276 lab=cb2}
C {lab_pin.sym} -170 680 0 0 {name=l277 lab=ct2}
C {lab_pin.sym} -170 650 0 0 {name=l278 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -190 750 0 0 {name=MDN2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 720 0 0 {name=l279 lab=ct2}
C {lab_pin.sym} -210 750 0 0 {name=l280 lab=cb2}
C {lab_pin.sym} -170 780 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} -170 750 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 950 0 0 {name=MSRm2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 920 0 0 {name=l283 lab=xtm}
C {lab_pin.sym} -360 950 0 0 {name=l284 lab=ct2}
C {lab_pin.sym} -320 980 0 0 {name=l285 lab=um2}
C {lab_pin.sym} -320 950 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -190 950 0 0 {name=MSHm2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 920 0 0 {name=l287 lab=xhm}
C {lab_pin.sym} -210 950 0 0 {name=l288 lab=cb2}
C {lab_pin.sym} -170 980 0 0 {name=l289 lab=um2}
C {lab_pin.sym} -170 950 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -265 1100 0 0 {name=MUm2 l=8u w=7.66u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -245 1070 0 0 {name=l291 lab=um2}
C {lab_pin.sym} -285 1100 0 0 {name=l292 lab=VG}
C {lab_pin.sym} -245 1130 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} -245 1100 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1300 0 0 {name=MSRs2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1270 0 0 {name=l295 lab=xts}
C {lab_pin.sym} -360 1300 0 0 {name=l296 lab=ct2}
C {lab_pin.sym} -320 1330 0 0 {name=l297 lab=us2}
C {lab_pin.sym} -320 1300 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -190 1300 0 0 {name=MSHs2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 1270 0 0 {name=l299 lab=xhs}
C {lab_pin.sym} -210 1300 0 0 {name=l300 lab=cb2}
C {lab_pin.sym} -170 1330 0 0 {name=l301 lab=us2}
C {lab_pin.sym} -170 1300 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -265 1450 0 0 {name=MUs2 l=8u w=7.66u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -245 1420 0 0 {name=l303 lab=us2}
C {lab_pin.sym} -285 1450 0 0 {name=l304 lab=VG}
C {lab_pin.sym} -245 1480 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} -245 1450 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -10 650 0 0 {name=MDP1_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 620 0 0 {name=l307 lab=VDDD}
C {lab_pin.sym} -30 650 0 0 {name=l308 lab=CODE3}
C {lab_pin.sym} 10 680 0 0 {name=l309 lab=cb3}
C {lab_pin.sym} 10 650 0 0 {name=l310 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -10 750 0 0 {name=MDN1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10 720 0 0 {name=l311 lab=cb3}
C {lab_pin.sym} -30 750 0 0 {name=l312 lab=CODE3}
C {lab_pin.sym} 10 780 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 10 750 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 650 0 0 {name=MDP2_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 620 0 0 {name=l315 lab=VDDD}
C {lab_pin.sym} 120 650 0 0 {name=l316 lab=cb3}
C {lab_pin.sym} 160 680 0 0 {name=l317 lab=ct3}
C {lab_pin.sym} 160 650 0 0 {name=l318 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 750 0 0 {name=MDN2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 720 0 0 {name=l319 lab=ct3}
C {lab_pin.sym} 120 750 0 0 {name=l320 lab=cb3}
C {lab_pin.sym} 160 780 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 160 750 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -10 950 0 0 {name=MSRm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10 920 0 0 {name=l323 lab=xtm}
C {lab_pin.sym} -30 950 0 0 {name=l324 lab=ct3}
C {lab_pin.sym} 10 980 0 0 {name=l325 lab=um3}
C {lab_pin.sym} 10 950 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 950 0 0 {name=MSHm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 920 0 0 {name=l327 lab=xhm}
C {lab_pin.sym} 120 950 0 0 {name=l328 lab=cb3}
C {lab_pin.sym} 160 980 0 0 {name=l329 lab=um3}
C {lab_pin.sym} 160 950 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 65 1100 0 0 {name=MUm3 l=8u w=15.32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 85 1070 0 0 {name=l331 lab=um3}
C {lab_pin.sym} 45 1100 0 0 {name=l332 lab=VG}
C {lab_pin.sym} 85 1130 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 85 1100 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -10 1300 0 0 {name=MSRs3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10 1270 0 0 {name=l335 lab=xts}
C {lab_pin.sym} -30 1300 0 0 {name=l336 lab=ct3}
C {lab_pin.sym} 10 1330 0 0 {name=l337 lab=us3}
C {lab_pin.sym} 10 1300 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1300 0 0 {name=MSHs3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1270 0 0 {name=l339 lab=xhs}
C {lab_pin.sym} 120 1300 0 0 {name=l340 lab=cb3}
C {lab_pin.sym} 160 1330 0 0 {name=l341 lab=us3}
C {lab_pin.sym} 160 1300 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 65 1450 0 0 {name=MUs3 l=8u w=15.32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 85 1420 0 0 {name=l343 lab=us3}
C {lab_pin.sym} 45 1450 0 0 {name=l344 lab=VG}
C {lab_pin.sym} 85 1480 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 85 1450 0 0 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 650 0 0 {name=MDP1_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 620 0 0 {name=l347 lab=VDDD}
C {lab_pin.sym} 300 650 0 0 {name=l348 lab=CODE4}
C {lab_pin.sym} 340 680 0 0 {name=l349 lab=cb4}
C {lab_pin.sym} 340 650 0 0 {name=l350 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 750 0 0 {name=MDN1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 720 0 0 {name=l351 lab=cb4}
C {lab_pin.sym} 300 750 0 0 {name=l352 lab=CODE4}
C {lab_pin.sym} 340 780 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 340 750 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 650 0 0 {name=MDP2_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 490 620 0 0 {name=l355 lab=VDDD}
C {lab_pin.sym} 450 650 0 0 {name=l356 lab=cb4}
C {lab_pin.sym} 490 680 0 0 {name=l357 lab=ct4}
C {lab_pin.sym} 490 650 0 0 {name=l358 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 750 0 0 {name=MDN2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 720 0 0 {name=l359 lab=ct4}
C {lab_pin.sym} 450 750 0 0 {name=l360 lab=cb4}
C {lab_pin.sym} 490 780 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 490 750 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 950 0 0 {name=MSRm4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 920 0 0 {name=l363 lab=xtm}
C {lab_pin.sym} 300 950 0 0 {name=l364 lab=ct4}
C {lab_pin.sym} 340 980 0 0 {name=l365 lab=um4}
C {lab_pin.sym} 340 950 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 950 0 0 {name=MSHm4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 920 0 0 {name=l367 lab=xhm}
C {lab_pin.sym} 450 950 0 0 {name=l368 lab=cb4}
C {lab_pin.sym} 490 980 0 0 {name=l369 lab=um4}
C {lab_pin.sym} 490 950 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 395 1100 0 0 {name=MUm4 l=8u w=30.64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 415 1070 0 0 {name=l371 lab=um4}
C {lab_pin.sym} 375 1100 0 0 {name=l372 lab=VG}
C {lab_pin.sym} 415 1130 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 415 1100 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MSRs4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l375 lab=xts}
C {lab_pin.sym} 300 1300 0 0 {name=l376 lab=ct4}
C {lab_pin.sym} 340 1330 0 0 {name=l377 lab=us4}
C {lab_pin.sym} 340 1300 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 1300 0 0 {name=MSHs4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 1270 0 0 {name=l379 lab=xhs}
C {lab_pin.sym} 450 1300 0 0 {name=l380 lab=cb4}
C {lab_pin.sym} 490 1330 0 0 {name=l381 lab=us4}
C {lab_pin.sym} 490 1300 0 0 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 395 1450 0 0 {name=MUs4 l=8u w=30.64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 415 1420 0 0 {name=l383 lab=us4}
C {lab_pin.sym} 375 1450 0 0 {name=l384 lab=VG}
C {lab_pin.sym} 415 1480 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 415 1450 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 650 0 0 {name=MDP1_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 620 0 0 {name=l387 lab=VDDD}
C {lab_pin.sym} 630 650 0 0 {name=l388 lab=CODE5}
C {lab_pin.sym} 670 680 0 0 {name=l389 lab=cb5}
C {lab_pin.sym} 670 650 0 0 {name=l390 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 750 0 0 {name=MDN1_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 720 0 0 {name=l391 lab=cb5}
C {lab_pin.sym} 630 750 0 0 {name=l392 lab=CODE5}
C {lab_pin.sym} 670 780 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 670 750 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 650 0 0 {name=MDP2_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l395 lab=VDDD}
C {lab_pin.sym} 780 650 0 0 {name=l396 lab=cb5}
C {lab_pin.sym} 820 680 0 0 {name=l397 lab=ct5}
C {lab_pin.sym} 820 650 0 0 {name=l398 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MDN2_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l399 lab=ct5}
C {lab_pin.sym} 780 750 0 0 {name=l400 lab=cb5}
C {lab_pin.sym} 820 780 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 820 750 0 0 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 950 0 0 {name=MSRm5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 920 0 0 {name=l403 lab=xtm}
C {lab_pin.sym} 630 950 0 0 {name=l404 lab=ct5}
C {lab_pin.sym} 670 980 0 0 {name=l405 lab=um5}
C {lab_pin.sym} 670 950 0 0 {name=l406 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MSHm5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l407 lab=xhm}
C {lab_pin.sym} 780 950 0 0 {name=l408 lab=cb5}
C {lab_pin.sym} 820 980 0 0 {name=l409 lab=um5}
C {lab_pin.sym} 820 950 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 1100 0 0 {name=MUm5 l=8u w=61.28u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 1070 0 0 {name=l411 lab=um5}
C {lab_pin.sym} 705 1100 0 0 {name=l412 lab=VG}
C {lab_pin.sym} 745 1130 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 745 1100 0 0 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1300 0 0 {name=MSRs5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 1270 0 0 {name=l415 lab=xts}
C {lab_pin.sym} 630 1300 0 0 {name=l416 lab=ct5}
C {lab_pin.sym} 670 1330 0 0 {name=l417 lab=us5}
C {lab_pin.sym} 670 1300 0 0 {name=l418 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MSHs5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l419 lab=xhs}
C {lab_pin.sym} 780 1300 0 0 {name=l420 lab=cb5}
C {lab_pin.sym} 820 1330 0 0 {name=l421 lab=us5}
C {lab_pin.sym} 820 1300 0 0 {name=l422 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 1450 0 0 {name=MUs5 l=8u w=61.28u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 1420 0 0 {name=l423 lab=us5}
C {lab_pin.sym} 705 1450 0 0 {name=l424 lab=VG}
C {lab_pin.sym} 745 1480 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 745 1450 0 0 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 650 0 0 {name=MDP1_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l427 lab=VDDD}
C {lab_pin.sym} 960 650 0 0 {name=l428 lab=CODE6}
C {lab_pin.sym} 1000 680 0 0 {name=l429 lab=cb6}
C {lab_pin.sym} 1000 650 0 0 {name=l430 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 750 0 0 {name=MDN1_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l431 lab=cb6}
C {lab_pin.sym} 960 750 0 0 {name=l432 lab=CODE6}
C {lab_pin.sym} 1000 780 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 1000 750 0 0 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 650 0 0 {name=MDP2_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 620 0 0 {name=l435 lab=VDDD}
C {lab_pin.sym} 1110 650 0 0 {name=l436 lab=cb6}
C {lab_pin.sym} 1150 680 0 0 {name=l437 lab=ct6}
C {lab_pin.sym} 1150 650 0 0 {name=l438 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 750 0 0 {name=MDN2_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 720 0 0 {name=l439 lab=ct6}
C {lab_pin.sym} 1110 750 0 0 {name=l440 lab=cb6}
C {lab_pin.sym} 1150 780 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 1150 750 0 0 {name=l442 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 950 0 0 {name=MSRm6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l443 lab=xtm}
C {lab_pin.sym} 960 950 0 0 {name=l444 lab=ct6}
C {lab_pin.sym} 1000 980 0 0 {name=l445 lab=um6}
C {lab_pin.sym} 1000 950 0 0 {name=l446 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 950 0 0 {name=MSHm6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 920 0 0 {name=l447 lab=xhm}
C {lab_pin.sym} 1110 950 0 0 {name=l448 lab=cb6}
C {lab_pin.sym} 1150 980 0 0 {name=l449 lab=um6}
C {lab_pin.sym} 1150 950 0 0 {name=l450 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1055 1100 0 0 {name=MUm6 l=8u w=122.56u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1075 1070 0 0 {name=l451 lab=um6}
C {lab_pin.sym} 1035 1100 0 0 {name=l452 lab=VG}
C {lab_pin.sym} 1075 1130 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 1075 1100 0 0 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1300 0 0 {name=MSRs6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l455 lab=xts}
C {lab_pin.sym} 960 1300 0 0 {name=l456 lab=ct6}
C {lab_pin.sym} 1000 1330 0 0 {name=l457 lab=us6}
C {lab_pin.sym} 1000 1300 0 0 {name=l458 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 1300 0 0 {name=MSHs6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 1270 0 0 {name=l459 lab=xhs}
C {lab_pin.sym} 1110 1300 0 0 {name=l460 lab=cb6}
C {lab_pin.sym} 1150 1330 0 0 {name=l461 lab=us6}
C {lab_pin.sym} 1150 1300 0 0 {name=l462 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1055 1450 0 0 {name=MUs6 l=8u w=122.56u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1075 1420 0 0 {name=l463 lab=us6}
C {lab_pin.sym} 1035 1450 0 0 {name=l464 lab=VG}
C {lab_pin.sym} 1075 1480 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 1075 1450 0 0 {name=l466 lab=VSS}
T {Loop probes (R17): a 0 V source where each loop's driver meets its gate line (+ on the gate line), for the
stability bench's injections (Tian's method); shorts in LVS (lvs_ignore).} -700 -1290 0 0 0.2 0.2 {}
C {vsource.sym} -700 -1150 0 0 {name=VPRVG value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} -700 -1180 0 0 {name=l471 lab=VG}
C {lab_pin.sym} -700 -1120 0 0 {name=l472 lab=vgo}
C {vsource.sym} -550 -1150 0 0 {name=VPRR value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} -550 -1180 0 0 {name=l473 lab=gr}
C {lab_pin.sym} -550 -1120 0 0 {name=l474 lab=or}
C {vsource.sym} -400 -1150 0 0 {name=VPRTM value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} -400 -1180 0 0 {name=l475 lab=gtm}
C {lab_pin.sym} -400 -1120 0 0 {name=l476 lab=otm}
C {vsource.sym} -250 -1150 0 0 {name=VPRHM value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} -250 -1180 0 0 {name=l477 lab=ghm}
C {lab_pin.sym} -250 -1120 0 0 {name=l478 lab=ohm}
C {vsource.sym} -100 -1150 0 0 {name=VPRTS value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} -100 -1180 0 0 {name=l479 lab=gts}
C {lab_pin.sym} -100 -1120 0 0 {name=l480 lab=ots}
C {vsource.sym} 50 -1150 0 0 {name=VPRHS value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 50 -1180 0 0 {name=l481 lab=ghs}
C {lab_pin.sym} 50 -1120 0 0 {name=l482 lab=ohs}
C {vsource.sym} 200 -1150 0 0 {name=VPRI value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 200 -1180 0 0 {name=l483 lab=gi}
C {lab_pin.sym} 200 -1120 0 0 {name=l484 lab=oi}
T {CCR, CCI: 0.73 pF (cmim 22u x 22u) on the gate lines of
MCR and MCI, whose own gates (w=32u) are ~0.15 pF: at
~100 MHz unity gain their loops had 44 and 41 deg
(ff_cold, code 0); now 5.7-10 MHz, 89-92 deg (stability)} 350 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -1150 0 0 {name=CCR model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -1180 0 0 {name=l485 lab=gr}
C {lab_pin.sym} 400 -1120 0 0 {name=l486 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 -1150 0 0 {name=CCI model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -1180 0 0 {name=l487 lab=gi}
C {lab_pin.sym} 550 -1120 0 0 {name=l488 lab=VSS}
T {Cascode bias for MBC (R13), no loop and no zero-current state: MBS (one finger of MB at VBN, 16.7 uA,
under MBSC at VDDD as MB was) into the MP5 diode; MP6 (1:1) feeds MBD (HV, w=6.7u: MBC's 2.5 uA/um) on MBX
(w=10u l=1u: MB's 1.7 uA/um); nbg = Vgs(MBD) + Vgs(MBX). (A stack fed from VCC by rhigh left nb1 74 mV off
VBN at ss_cold; fed by a mirror of MP1 it closed a loop MB-MP1-nbg-MB that lost the ss_cold operating point)} -1380 -1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1270 -980 0 0 {name=MBD l=0.45u w=6.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1250 -1010 0 0 {name=l502 lab=nbg}
C {lab_pin.sym} -1290 -980 0 0 {name=l503 lab=nbg}
C {lab_pin.sym} -1250 -950 0 0 {name=l504 lab=nbx}
C {lab_pin.sym} -1250 -980 0 0 {name=l505 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1270 -880 0 0 {name=MBX l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1250 -910 0 0 {name=l506 lab=nbx}
C {lab_pin.sym} -1290 -880 0 0 {name=l507 lab=nbx}
C {lab_pin.sym} -1250 -850 0 0 {name=l508 lab=VSS}
C {lab_pin.sym} -1250 -880 0 0 {name=l509 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1270 -760 0 0 {name=MBS l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1250 -790 0 0 {name=l520 lab=nbs}
C {lab_pin.sym} -1290 -760 0 0 {name=l521 lab=VBN}
C {lab_pin.sym} -1250 -730 0 0 {name=l522 lab=VSS}
C {lab_pin.sym} -1250 -760 0 0 {name=l523 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -880 0 0 {name=MBSC l=0.45u w=6.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -910 0 0 {name=l524 lab=pds}
C {lab_pin.sym} -1120 -880 0 0 {name=l525 lab=VDDD}
C {lab_pin.sym} -1080 -850 0 0 {name=l526 lab=nbs}
C {lab_pin.sym} -1080 -880 0 0 {name=l527 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -1100 0 0 {name=MP5 l=2u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -1130 0 0 {name=l528 lab=VCC}
C {lab_pin.sym} -1120 -1100 0 0 {name=l529 lab=pds}
C {lab_pin.sym} -1080 -1070 0 0 {name=l530 lab=pds}
C {lab_pin.sym} -1080 -1100 0 0 {name=l531 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -950 -1100 0 0 {name=MP6 l=2u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -930 -1130 0 0 {name=l532 lab=VCC}
C {lab_pin.sym} -970 -1100 0 0 {name=l533 lab=pds}
C {lab_pin.sym} -930 -1070 0 0 {name=l534 lab=nbg}
C {lab_pin.sym} -930 -1100 0 0 {name=l535 lab=VCC}
