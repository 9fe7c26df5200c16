v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tanlock bias: IREF (100 uA in) -> VBH (sg13_hv_nmos mirror gate), VBN (sg13_lv_nmos mirror gate) and VBX (VBN's level, for the EX-OR's switched tails alone).
Unit currents: an sg13_hv_nmos of w=20u l=1u (per 100 uA) at VBH; an sg13_lv_nmos of w=60u l=1u (per 100 uA) at VBN.
VBN is the DAC's reference, so its diode is sized for 0.1 V overdrive (R10: unit overdrive <= 0.12 V).
VBN, VBH and VBX are diodes of their own fed by the pmos mirror, so each bias line has a low-impedance source and IREF only sets the current.
VCC draw 0.7 mA (0.4 mA of it the VBX branch), plus IREF itself: over the cell's first budget of 0.4 mA, inside the macro's power row.} -420 -420 0 0 0.25 0.25 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=IREF}
C {iopin.sym} -480 -210 0 0 {name=p4 lab=VBN}
C {iopin.sym} -480 -180 0 0 {name=p5 lab=VBH}
C {iopin.sym} -480 -150 0 0 {name=p6 lab=VBX}
T {IREF into an HV diode (about 0.93 V at tt); M2 copies it 1:1 into the pmos mirror} -420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
T {copy of IREF (1:1) into the HV pmos diode} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=nmir}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=l8 lab=VSS}
T {HV pmos mirror 1:1; HV because its drains sit 1.5 V below VCC} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=nmir}
C {lab_pin.sym} 120 -170 0 0 {name=l11 lab=nmir}
C {lab_pin.sym} 120 -200 0 0 {name=l12 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=nmir}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VCC}
T {VBN diode: w/l = 60 for 0.1 V overdrive at 100 uA (R10)} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VSS}
T {VBH diode: w/l = 20, HV; the HV tails copy it} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M6 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} 480 -200 0 0 {name=l26 lab=nmir}
C {lab_pin.sym} 520 -170 0 0 {name=l27 lab=VBH}
C {lab_pin.sym} 520 -200 0 0 {name=l28 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l29 lab=VBH}
C {lab_pin.sym} 480 0 0 0 {name=l30 lab=VBH}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=VSS}
T {VBX diode: the EX-OR's switched tails alone, which load it with a tail gate's charge at every INJEN edge; VBN, the DAC's reference, never sees that charge. 4 x the VBN diode at 4 x IREF (same current density, so VBX = VBN): at 1 x the line fell 115 mV after an edge at tt, at 4 x 45 mV} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M8 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l37 lab=VCC}
C {lab_pin.sym} 680 -200 0 0 {name=l38 lab=nmir}
C {lab_pin.sym} 720 -170 0 0 {name=l39 lab=VBX}
C {lab_pin.sym} 720 -200 0 0 {name=l40 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M9 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=VBX}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=VBX}
C {lab_pin.sym} 720 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l45 lab=VBX}
C {lab_pin.sym} 700 230 0 0 {name=l46 lab=VSS}
T {decoupling, 0.6 pF each (C1 VBN, C2 VBH, C3 VBX): keeps tail kicks off the bias lines} 260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l35 lab=VBH}
C {lab_pin.sym} 500 230 0 0 {name=l36 lab=VSS}
