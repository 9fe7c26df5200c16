.subckt div32 VCC VDDD VSS CKP CKN OUT VBN
* ITAIL is each latch's nominal tail (its VBN mirror delivers ~1.29 x at the tail's Vds); SWING is
* the load's nominal ITAIL x R. A latch's upper pairs see their swing plus an overshoot at each clock
* edge as base-collector forward bias: 0.32-0.41 V at the old 0.194 V in every stage (bench soa, whole
* macro, 2026-12-22), so each stage's SWING is set below to keep it under 0.3 V.
* Each div2 draws ~3.6 x ITAIL from VCC (two tails, two followers at ~ITAIL/2):
* 3.6 x 0.55 mA ~ 2.0 mA for the five stages, plus ~0.2 mA for cml2cmos, against 6 mA.
* Latch time constant tau = R_L x C_node ~ (SWING / ITAIL) x ~20 fF; the taus below are at the
* old 0.194 V (the SWINGs below shorten them by 20-38 %).
* stage 1: a small sinusoid (75 mV peak differential) leaves both latches partly
* transparent for a large part of each cycle, so the ring of two latches must be slow
* enough not to toggle inside that window: its self-oscillation must sit near f_in/2.
* At 600 uA (tau ~ 6 ps) it free-ran at 7.4 GHz and failed; 300 uA failed at 3.5 GHz with
* 80 mVpp; 200 uA (tau ~ 19 ps) divides 3.5-7 GHz at 80 mVpp, 6 dB under the 150 mVpp least input.
* SWING 0.155 V: its clock is the T-F/F's master followers, larger than the block bench's stand-in;
* 0.17 V still read 0.301 V at ff_cold (whole macro).
XD1 VCC VSS CKP CKN Q1P Q1N VBN div2 ITAIL=200u SWING=0.155
* stage 2: clock <= 3.5 GHz, full swing (~200 mV) from stage 1's followers; half period
* 143 ps against tau ~ 26 ps. SWING 0.12 V: stage 1's full-swing followers drive its clock pair
* hardest, the largest overshoot (0.41 V at the old swing, ff_cold).
XD2 VCC VSS Q1P Q1N Q2P Q2N VBN div2 ITAIL=150u SWING=0.12
* stage 3: clock <= 1.75 GHz; half period 286 ps against tau ~ 39 ps. SWING 0.14 V (0.15 V read
* 0.294 V at ss_cold, block bench).
XD3 VCC VSS Q2P Q2N Q3P Q3N VBN div2 ITAIL=100u SWING=0.14
* stage 4: clock <= 875 MHz; half period 571 ps against tau ~ 78 ps. 50 uA (3 fingers
* of 10u) is the smallest tail of the unit grid. SWING 0.14 V, as stage 3.
XD4 VCC VSS Q3P Q3N Q4P Q4N VBN div2 ITAIL=50u SWING=0.14
* stage 5: clock <= 440 MHz; half period 1.1 ns against tau ~ 78 ps. SWING 0.14 V, as stage 3.
XD5 VCC VSS Q4P Q4N Q5P Q5N VBN div2 ITAIL=50u SWING=0.14
* converter: L1 CML at f/32 -> CMOS on VDDD, OUT in phase with stage 5's QP.
XC VCC VDDD VSS Q5P Q5N OUT VBN cml2cmos
.ends div32
