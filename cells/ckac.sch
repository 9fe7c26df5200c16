v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VSS}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=INP}
C {iopin.sym} -700 -540 0 0 {name=p3 lab=INN}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=OUTN}
T {Clock output, AC-coupled: the pins' mean difference is zero whatever the offsets upstream (R22)} -600 -700 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} -500 -280 0 0 {name=CC1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -310 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -500 -250 0 0 {name=l2 lab=OUTP}
T {coupling, about 400 fF: 0.89 of the swing reaches the 50 fF load} -460 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -80 -280 0 0 {name=CC2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -310 0 0 {name=l3 lab=INN}
C {lab_pin.sym} -80 -250 0 0 {name=l4 lab=OUTN}
T {coupling, as CC1} -40 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 340 -280 0 0 {name=RB1 w=0.5e-6 l=9.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -310 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 340 -250 0 0 {name=l6 lab=OUTP}
T {bias, 5 kohm: with 450 fF a 2.3 ns time constant, so an offset held at the operating point is gone long before a lock window; the clock sees a 4 % tilt a half period, the same on both halves} 380 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 -280 0 0 {name=RB2 w=0.5e-6 l=9.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -310 0 0 {name=l7 lab=VREF}
C {lab_pin.sym} 760 -250 0 0 {name=l8 lab=OUTN}
T {bias, as RB1} 800 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -500 20 0 0 {name=RA1 w=0.5e-6 l=18.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -10 0 0 {name=l9 lab=INP}
C {lab_pin.sym} -500 50 0 0 {name=l10 lab=VREF}
T {10 kohm: VREF is the mean of the followers' outputs, so the pins keep their L1 common mode at every corner; the averaging draws no current from a side in the mean, and its mismatch moves VREF only} -460 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 20 0 0 {name=RA2 w=0.5e-6 l=18.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -10 0 0 {name=l11 lab=INN}
C {lab_pin.sym} -80 50 0 0 {name=l12 lab=VREF}
T {averaging, as RA1} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 20 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -10 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} 340 50 0 0 {name=l14 lab=VSS}
T {150 fF: holds VREF against the followers' common-mode ripple at twice the clock} 380 60 0 0 0.15 0.15 {}
