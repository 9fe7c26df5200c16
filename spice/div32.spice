* Tanlock div32: CML divide-by-32 and CML-to-CMOS converter.
* CKP/CKN: the T-F/F's divider followers CDP/CDN (L1), 4.9 GHz, near-sinusoidal,
* down to 150 mVpp differential; stage 1 divides over 3.5-7 GHz.
* OUT: CKDIV, 0-VDDD CMOS at f/32 (153.1 MHz on target), in phase with stage 5's QP.
* Needs the subcircuits div2 and cml2cmos (build/netlist/div2.spice, cml2cmos.spice).
*
* ITAIL is each latch's nominal tail (its VBN mirror delivers ~1.29 x at the tail's Vds).
* Each div2 draws ~3.6 x ITAIL from VCC (two tails, two followers at ~ITAIL/2):
* 3.6 x 0.55 mA ~ 2.0 mA for the five stages, plus ~0.2 mA for cml2cmos, against 6 mA.
* Latch time constant tau = R_L x C_node ~ (0.194 V / ITAIL) x ~20 fF.
.subckt div32 VCC VDDD VSS CKP CKN OUT VBN
* stage 1: a small sinusoid (75 mV peak differential) leaves both latches partly
* transparent for a large part of each cycle, so the ring of two latches must be slow
* enough not to toggle inside that window: its self-oscillation must sit near f_in/2.
* At 600 uA (tau ~ 6 ps) it free-ran at 7.4 GHz and failed; 300 uA failed at 3.5 GHz with
* 80 mVpp; 200 uA (tau ~ 19 ps) divides 3.5-7 GHz at 80 mVpp, 6 dB under the 150 mVpp spec.
XD1 VCC VSS CKP CKN Q1P Q1N VBN div2 ITAIL=200u
* stage 2: clock <= 3.5 GHz, full 250 mV swing from stage 1's followers; half period
* 143 ps against tau ~ 26 ps.
XD2 VCC VSS Q1P Q1N Q2P Q2N VBN div2 ITAIL=150u
* stage 3: clock <= 1.75 GHz; half period 286 ps against tau ~ 39 ps.
XD3 VCC VSS Q2P Q2N Q3P Q3N VBN div2 ITAIL=100u
* stage 4: clock <= 875 MHz; half period 571 ps against tau ~ 78 ps. 50 uA (3 fingers
* of 10u) is the smallest tail of the unit grid.
XD4 VCC VSS Q3P Q3N Q4P Q4N VBN div2 ITAIL=50u
* stage 5: clock <= 440 MHz; half period 1.1 ns against tau ~ 78 ps.
XD5 VCC VSS Q4P Q4N Q5P Q5N VBN div2 ITAIL=50u
* converter: L1 CML at f/32 -> CMOS on VDDD.
XC VCC VDDD VSS Q5P Q5N OUT VBN cml2cmos
.ends div32
