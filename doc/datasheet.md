# Tanlock datasheet

Tanlock recovers a 4.8995 GHz half-rate clock from a 9.799 Gb/s NRZ stream by injection
locking a free-running CML master-slave toggle flip-flop to the bit-rate tone of an EX-OR
edge detector (IHP SG13G2, npn13G2 current-mode logic, 2.5 V). A 7-bit tail DAC, set at
start-up by the calibration logic `cal`, puts its free-running frequency on target. There is
no VCO, charge pump or loop filter.

Every figure below names the run that made it. Sign-off run 16 is the clean-clone `.ci/run`
of commit bc954dc (README, Results): the drawn common-centroid T-F/F and EX-OR extracted
(capacitance only, MOS fingers merged), the schematics of the other leaves, the clock pins
AC-coupled, the EX-OR's switched tails on a bias line of their own (VBX). The phase model's
rows take their parameters from block runs made in the same run, at the same corner, on the
same netlists. The plots are from sign-off run 16.

## Pins

Analog macro `tanlock` (spice/tanlock.spice):

| pin | direction | what |
|---|---|---|
| VCC | supply | 2.5 V +-5 %, the CML |
| VDDD | supply | 1.2 V +-10 %, the DAC's switch drivers, the EX-OR's INJEN gate and the divider's CMOS output |
| VSS | ground | |
| DINP, DINN | in | data, 100 ohm differential termination inside, DC-coupled, common mode VCC - 0.4 V |
| IREF | in | 100 uA into the pin |
| CKP, CKN | out | recovered clock, 4.8995 GHz, CML levels, AC-coupled inside (about 400 fF in series, 5 kohm to the followers' mean; load 50 fF a side, no DC load) |
| CKDIV | out | clock / 32, CMOS on VDDD, 153.1 MHz on target |
| CODE6..CODE0 | in | DAC code, MSB first, CMOS on VDDD (from `cal`) |
| INJEN | in | injection enable, CMOS on VDDD (from `cal`); 0 holds the EX-OR idle |

Calibration logic `cal` (rtl/cal.sv, sg13g2_stdcell on VDDD):

| pin | direction | what |
|---|---|---|
| clk_ref | in | reference clock, bit rate / 64 = 153.109375 MHz |
| rst_n | in | asynchronous reset, active low: code 64, injen 0, busy 0, done 0 |
| en | in | a rising edge (after a two-stage synchroniser) starts a calibration; falling during one aborts it |
| ckdiv | in | CKDIV from the macro |
| code[6:0] | out | to CODE6..CODE0 |
| injen | out | to INJEN: 0 while calibrating, 1 after done or an abort |
| busy, done | out | status |

## Operating conditions

| item | value |
|---|---|
| bit rate | 9.799 Gb/s (UI 102.0512 ps) |
| VCC / VDDD | 2.375-2.625 V / 1.08-1.32 V |
| temperature | -20 to 85 C |
| input amplitude | 40 mV to 1 V differential peak-to-peak at the pins, 30 ps (20-80 %) edges |
| corners signed off | tt (2.5 V, 27 C); ss_cold (2.375 V, -20 C); ss_hot (2.375 V, 85 C); ff_cold (2.625 V, -20 C); ff_hot (2.375 V, 85 C); slow corners wcs, fast corners bcs passives and HBT |

## Calibration sequence

1. Hold rst_n low at power-up, then release it: code 64, injection off. Raise en no sooner
   than 10 us after VCC, VDDD and IREF are within range, so that the DAC's currents have
   settled: from a 1 ns ramp of the supplies and IREF, the DAC's gate line charges from the
   reference current, and its tail currents come within 0.1 % of their final values 1.63-3.07
   us after the ramp (bench powerup, bias cell and DAC at code 64, five corners, ff_hot the
   slowest; 2026-12-24). A count begun earlier sees the T-F/F's tails short, can clear bit 6
   and end far from the best code.
2. Raise en. For each bit from the MSB, cal sets it, waits 16 REFCLK cycles (104.5 ns), counts
   both CKDIV edges over 768 REFCLK cycles and keeps the bit if the count is at most 1536
   (the oscillator is then at or below 4.8995 GHz). After the LSB it measures the neighbouring
   code and keeps the nearer one.
3. done and injen rise 41.6 us after en (bench model, five corners, sign-off run 16); the macro
   then locks to the data. With injen rising at data start, the clock lies within 0.1 UI of
   its locked phase for good at most 2.24 ns after injen's edge; with injen rising 5 ns before
   data start, at most 6.63 ns after the edge, 1.63 ns after data start (bench injstep, 40
   mVpp, make injstep at five corners, 2026-12-24; at ss_cold with injen at data start the
   free-running clock already lay at its locked phase). A CKDIV that never toggles ends the
   search at code 127 with done.

## Results

| figure | limit | result (five corners; mismatch 10 samples at tt) | run |
|---|---|---|---|
| free-running frequency at the code reached | 4879.5-4919.5 MHz | 4895.4-4907.2 MHz; 4887.0-4911.4 MHz in mismatch | run 16, lock |
| code reached | | tt 65, ss_cold 94, ss_hot 108, ff_cold 28, ff_hot 32; 60-69 in mismatch | run 16, lock |
| step to the next code | 7-26 MHz (project row) | 21.1-25.5 MHz; **28.6 MHz at ff_cold** (open); 24.3-26.3 MHz in mismatch | run 16, lock |
| lock: mean period off 2 UI, 40 mVpp and 1 Vpp | <= 0.1 % | <= 0.0107 %; <= 0.0139 % in mismatch | run 16, lock |
| lock: phase drift over the window | < 0.05 UI | <= 0.0020 UI; <= 0.0033 UI in mismatch | run 16, lock |
| data-dependent jitter, 40 mVpp | <= 5 ps rms | 0.93-1.83 ps; 1.11-1.99 ps in mismatch; at ss_hot 1.92-2.56 ps over ten samples of another seed (make lock_mc, before VBX) | run 16, lock |
| clock's duty error, 40 mVpp (printed, no row) | | +0.006 to +0.014 ps; -0.250 to +0.209 ps in mismatch; within 0.23 ps at tt and ss_hot (make lock_mc, before VBX) | run 16, lock |
| CKDIV over the lock window (project rows) | 153.0097-153.2090 MHz | 153.078-153.121 MHz; 153.084-153.127 MHz in mismatch | run 16, lock |
| lock held at +-40 MHz detuning | <= 0.1 %, < 0.05 UI | <= 0.0065 %, <= 0.0018 UI | run 16, detune |
| lock with injen rising at data start and 5 ns before it, 40 mVpp (project rows injstep_period, injstep_phase) | <= 0.1 %, < 0.05 UI | <= 0.0104 %, <= 0.0012 UI; locked 0-2.24 ns after injen's edge at data start | make injstep at five corners, 2026-12-24; tt also run 16, injstep |
| loop phase margin, codes 0 and 127 | >= 45 deg | 64.0-75.1 deg | run 16, stability |
| oscillation start from the settled operating point, injection off, after a 1 uA, 10 ps imbalance into one latch node, codes 0 and 127 (from power-up the clock comes only once the bias lines and the DAC have settled: calibration sequence, step 1) | <= 10 ns | 0.47-3.29 ns | run 16, startup |
| total power, tt, locked to PRBS7 at 40 mVpp | <= 110 mW | 46.4 mW (the VBX branch adds 0.4 mA from VCC) | run 16, power |
| f at code 0 / 127, injection off | <= 4488 / >= 5113 MHz (project rows) | 2843.4-4179.5 / 5310.8-8261.6 MHz | run 16, fcover |
| calibration: final code against the best code | <= 1 LSB | 0 LSB | run 16, model |
| calibration time | <= 50 us | 41.59-41.62 us | run 16, model |
| clock phase drift through 31 identical digits | <= 0.15 UI | 0.0066-0.0627 UI | run 16, model |
| calibration logic: failed checks; X/Z outputs after reset | 0; 0 | 0; 0 | run 16, calbench |
| calibration logic, stock flow: route violations; setup / hold slack slow, fast | 0; >= 0 | 0; 0.776 / 0.259 ns, 1.386 / 0.110 ns | run 16, calflow |
| stretch: lock margin over 0-85 C after calibration at 27 C (model, tt) | >= 0 MHz (printed, no gate) | 35.0 MHz (at 85 C; 35.9 MHz from the full sweep every 5 C, make templock_full, 2026-12-24) | run 16, model at tt (block runs at 0, 27 and 85 C) |
| model against transistors at +-40 MHz | <= 0.05 UI | 0.0144-0.0264 UI (tt 0.0201 / 0.0264 at +40 / -40 MHz) | run 16, detune (1) |

(1) Bench detune's post script (benches/detunefig.tcl) makes block runs at each transistor
run's code on that run's netlists and runs the phase model beside it, with the run's trim
reading as f_fr.

The drawn T-F/F and EX-OR alone, extracted (signoff/tff.toml, signoff/xor.toml, run 16): the
T-F/F with ideal tails runs 2873.9-4153.6 MHz at code 0 and 5349.8-8228.3 MHz at code 127;
the EX-OR's pulse asymmetry (0.54-1.19 ps) and widths (42.14-45.91 ps) meet their rows at five
corners.

Clock amplitude at the pins, locked to PRBS7 at 40 mVpp at the code reached (clock_swing_mv:
each window cycle's peak-to-peak of v(CKP) - v(CKN), averaged over the lock window's 128
cycles; 50 fF a side; bench lock, run 16): 199.5 (tt), 196.1 (ss_cold), 147.7 (ss_hot), 232.3
(ff_cold), 185.0 mV (ff_hot), 188.2-210.6 mV over the ten samples at tt. The pins carry about
0.89 of the followers' swing (the AC coupling). div32 reads the master's followers, not the
pins. At code 127 at ff_hot, far from any code reached, the free-running clock swings only
71.3 mV at the pins (startup, run 16).

## Phase model parameters (bench model's block runs, sign-off run 16)

| corner | f_fr at codes 0 / 64 / 127 (MHz) | latency from the pin (ps) | pulse (ps) | omega_L (1e9 rad/s) | psi (rad) | shift (MHz) |
|---|---|---|---|---|---|---|
| tt | 3447.79 / 4882.94 / 6593.80 | 47.21 | 47.49 | 11.586 | +3.072 | -5.78 |
| ss_cold | 2849.73 / 4178.25 / 5791.10 | 52.65 | 55.22 | 12.276 | +3.070 | -5.87 |
| ss_hot | 2905.94 / 4018.63 / 5311.03 | 56.91 | 56.95 | 8.548 | +2.871 | -2.65 |
| ff_cold | 4139.76 / 5993.25 / 8259.73 | 38.77 | 38.87 | 13.974 | -3.014 | -9.06 |
| ff_hot | 4178.53 / 5687.50 / 7454.99 | 42.89 | 40.68 | 10.165 | +3.060 | -4.96 |

The latency and pulse width that the model uses are the front end's: from each PRBS7
transition at the data pins (40 mVpp) through the input buffer, the delay cell and the
EX-OR to the EX-OR's output pulse. The EX-OR driving the T-F/F gives the fit of omega_L and psi
(the EX-OR alone's latency and pulse are not tabulated for these parameters). f_fr is the
T-F/F's frequency against its read current (transients at codes 0, 32, 64, 96 and 127), at
every code's current from the DAC's own DC sweep; `make model_params` keeps the same block
runs under model/params, from which the plot below draws the model's table.
The model's equation and definitions: doc/model.md.

## Plots

Made by `make plots` (scripts/plots.tcl, with scripts/model_detune.tcl for the model's
curves) from the run folder of sign-off run 16 (commit bc954dc, drawn common-centroid T-F/F and
EX-OR, AC-coupled clock pins, VBX) and the model's parameter files of `make model_params`
(model/params, 2026-12-24, the same block runs as bench model's at each corner). The clock phase and the DDJ follow the
specification's Definitions and benches/lockfig.tcl; the script checks its own mean phase,
lock-window start and DDJ against each lock run's post.log before it plots.

| plot | shows |
|---|---|
| ![](plots/fr_code.png) | free-running frequency against code at the five corners: the trim search's normal readings in bench lock at 40 mVpp (markers; its two coarse readings left out; passes that read 0 as open markers on the axis, none here), the model's table (lines), the 4899.5 MHz target |
| ![](plots/lock_transient.png) | clock phase of every rising crossing (UI, unwrapped, anchored at the lock window's first crossing) against time from data start, tt, 40 mVpp and 1 Vpp, lock window shaded (window means 0.266 and 0.216 UI, lockfig's mean_phase_ui) |
| ![](plots/phase_detune.png) | locked mean clock phase modulo 1 UI against detuning (bit rate / 2 - f_fr), five corners: bench detune at -40 and +40 MHz (filled), the 40 mVpp lock runs at their own detuning, -7.7 to +4.1 MHz (open), and the model at the detune runs' codes from -150 to +150 MHz where it holds lock (lines; its edges: doc/model.md, section Lock edges) |
| ![](plots/ddj.png) | histogram of the lock window's crossings against the fitted 1-UI grid, tt, 40 mVpp: 129 rising and 128 falling crossings, 1.26 ps rms |

## Layout

The drawn T-F/F (doc/tff_layout.png) and EX-OR (doc/xor_layout.png), every pair
common-centroid (unit positions: doc/design_review.rst), DRC clean and LVS matched (run 16), and simulated extracted in every macro run. The rest of the macro is not
drawn yet.
