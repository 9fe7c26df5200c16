v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tanlock bias: IREF (100 uA in) -> VBH (sg13_hv_nmos mirror gate) and VBN (sg13_lv_nmos mirror gate).
Unit currents: an sg13_hv_nmos of w=20u l=1u (per 100 uA) at VBH; an sg13_lv_nmos of w=60u l=1u (per 100 uA) at VBN.
VBN is the DAC's reference, so its diode is sized for 0.1 V overdrive (R10: unit overdrive <= 0.12 V).
VCC draw 0.2 mA, plus IREF itself.} -420 -420 0 0 0.25 0.25 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=IREF}
C {iopin.sym} -480 -210 0 0 {name=p4 lab=VBN}
C {iopin.sym} -480 -180 0 0 {name=p5 lab=VBH}
T {IREF into a diode: VBH ~ 0.93 V at tt; HV device since VBH mirrors sit at > 1.32 V drains} -420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
T {RC filter on VBH: 10 kohm, 0.6 pF, corner near 27 MHz, keeps tail noise and kicks off the bias line} -300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} -200 230 0 0 {name=l22 lab=VBH}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l23 lab=VBH}
C {lab_pin.sym} -100 230 0 0 {name=l24 lab=VSS}
T {copy of IREF (1:1) into the HV pmos diode} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=nmir}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=VBH}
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
