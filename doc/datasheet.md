# Tanlock datasheet

Tanlock recovers a 4.8995 GHz half-rate clock from a 9.799 Gb/s NRZ stream by injection
locking a free-running CML master-slave toggle flip-flop to the bit-rate tone of an EX-OR
edge detector (IHP SG13G2, npn13G2 current-mode logic, 2.5 V). A 7-bit tail DAC, set at
start-up by the calibration logic `cal`, puts its free-running frequency on target. There is
no VCO, charge pump or loop filter.

Every figure below names the run that made it. Sign-off runs 4 and 5 are clean-clone
`.ci/run` runs of commits 56393ad and 03a8135 (README, Results); commit a2ea17b's run gave the
same figures; sign-off run 6, of commit 6139ca8, adds the model against transistors. Transistor figures are on the schematic netlists of the macro's leaves unless
marked extracted. The phase model's parameters are those of `make model_params`
(model/params, block runs of 2026-12-22).

## Pins

Analog macro `tanlock` (spice/tanlock.spice):

| pin | direction | what |
|---|---|---|
| VCC | supply | 2.5 V +-5 %, the CML |
| VDDD | supply | 1.2 V +-10 %, the DAC's switch drivers, the EX-OR's INJEN gate and the divider's CMOS output |
| VSS | ground | |
| DINP, DINN | in | data, 100 ohm differential termination inside, DC-coupled, common mode VCC - 0.4 V |
| IREF | in | 100 uA into the pin |
| CKP, CKN | out | recovered clock, 4.8995 GHz, CML (load 50 fF a side) |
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

1. Hold rst_n low at power-up, then release it: code 64, injection off.
2. Raise en. For each bit from the MSB, cal sets it, waits 16 REFCLK cycles (104.5 ns), counts
   both CKDIV edges over 768 REFCLK cycles and keeps the bit if the count is at most 1536
   (the oscillator is then at or below 4.8995 GHz). After the LSB it measures the neighbouring
   code and keeps the nearer one.
3. done and injen rise 41.6 us after en (bench model, five corners, sign-off run 5); the macro
   then locks to the data. A CKDIV that never toggles ends the search at code 127 with done.

## Results

| figure | limit | result (five corners; mismatch 10 samples at tt) | run |
|---|---|---|---|
| free-running frequency at the code reached | 4879.5-4919.5 MHz | 4890.1-4903.0 MHz; 4889.2-4907.3 MHz in mismatch | run 4, freerun |
| code reached | | tt 50, ss_cold 85, ss_hot 97, ff_cold 14, ff_hot 10; 49-56 in mismatch | run 4, freerun |
| step to the next code | 7-26 MHz (project row) | 18.3-24.1 MHz; **28.3 MHz at ff_cold** (open) | run 4, freerun |
| lock: mean period off 2 UI, 40 mVpp and 1 Vpp | <= 0.1 % | <= 0.0139 %; <= 0.0198 % in mismatch | run 4, lock |
| lock: phase drift over the window | < 0.05 UI | <= 0.0028 UI; <= 0.0058 UI in mismatch | run 4, lock |
| data-dependent jitter, 40 mVpp | <= 5 ps rms | 0.87-1.53 ps; 1.44-3.32 ps in mismatch | run 4, lock |
| lock held at +-40 MHz detuning | <= 0.1 %, < 0.05 UI | <= 0.0122 %, <= 0.0033 UI | run 4, detune |
| loop phase margin, codes 0 and 127 | >= 45 deg | 64.0-75.1 deg | run 4, stability |
| oscillation start, codes 0 and 127 | <= 10 ns | 0.43-8.10 ns (8.10 ns at ff_hot, code 127) | run 4, startup |
| total power, tt, locked to PRBS7 at 40 mVpp | <= 110 mW | 45.3 mW | run 4, power |
| f at code 0 / 127, injection off | <= 4488 / >= 5113 MHz (project rows) | 3079.0-4664.0 / 5443.2-8724.5 MHz; code 0 **misses at ff_cold (4516.3) and ff_hot (4664.0)** on the schematic core (open) | run 4, fcover |
| calibration: final code against the best code | <= 1 LSB | 0 LSB | run 5, model |
| calibration time | <= 50 us | 41.59-41.61 us | run 5, model |
| clock phase drift through 31 identical digits | <= 0.15 UI | 0.0154-0.0686 UI | run 6, model |
| calibration logic: failed checks; X/Z outputs after reset | 0; 0 | 0; 0 | run 4, calbench |
| calibration logic, stock flow: route violations; setup / hold slack slow, fast | 0; >= 0 | 0; 0.776 / 0.259 ns, 1.386 / 0.110 ns | run 4, calflow |
| stretch: lock margin over 0-85 C after calibration at 27 C (model, tt) | >= 0 MHz (printed, no gate) | 68.4 MHz (at 85 C; 52.9 MHz to the nearer edge) | run 8, model at tt (model/params/temp) |
| model against transistors at +-40 MHz | <= 0.05 UI | 0.0128-0.0327 UI (tt 0.0192 / 0.0296 at +40 / -40 MHz) | run 6, detune (1) |

(1) Sign-off run 6 is the clean-clone `.ci/run` of commit 6139ca8: bench detune's post script
(benches/detunefig.tcl) runs the phase model beside each transistor run with the parameters
of model/params. Run 6 gave the same transistor figures as run 4 and model figures as run 5
to the digits shown, but for cid, which takes the front end's latency and pulse width now.

The drawn T-F/F and EX-OR alone, extracted (signoff/tff.toml, signoff/xor.toml, run 4): the
T-F/F with ideal tails runs 3003.6-4377.9 MHz at code 0 and 5194.8-8211.3 MHz at code 127;
the EX-OR's pulse asymmetry and width meet their rows at five corners.

Clock amplitude, locked to PRBS7 at the code reached (clock_swing_mv: each window cycle's
peak-to-peak of v(CKP) - v(CKN), averaged over the lock window's 128 cycles; 50 fF a side):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch, 10 samples at tt |
|---|---|---|---|---|---|---|
| 40 mVpp / 1 Vpp (mV differential) | 244.6 / 244.6 | 231.6 / 231.6 | 168.2 / 168.2 | 291.7 / 291.6 | 236.2 / 236.3 | 231.9-268.0 |

(bench lock's post script, benches/lockfig.tcl: sign-off run 8, the clean-clone `.ci/run` of
commit d0676c2; first read by hand on the lock runs of commit 18a2b73, the same figures.) At
code 127 at ff_hot, far from any code reached, the free-running clock swings only about 51 mV
(startup, sign-off run 3): the T-F/F is RC-limited at 7.9 GHz.

## Phase model parameters (make model_params, model/params, 2026-12-22)

| corner | code cs | f_fr at cs (MHz) | latency from the pin (ps) | pulse (ps) | EX-OR alone: latency / pulse (ps) | omega_L (1e9 rad/s) | psi (rad) | shift (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 49 | 4881.6 | 37.16 | 47.51 | 9.53 / 48.29 | 9.014 | -3.021 | -0.26 |
| ss_cold | 85 | 4906.0 | 42.01 | 55.10 | 10.76 / 47.72 | 8.977 | -3.034 | -0.28 |
| ss_hot | 96 | 4897.0 | 45.51 | 56.80 | 11.77 / 47.62 | 5.806 | -3.116 | -0.07 |
| ff_cold | 12 | 4882.2 | 30.12 | 38.95 | 7.60 / 48.91 | 11.316 | -2.906 | -0.41 |
| ff_hot | 11 | 4891.8 | 33.14 | 41.00 | 8.96 / 48.25 | 8.619 | -3.011 | -0.24 |

The latency and pulse width that the model uses are the front end's: from each PRBS7
transition at the data pins (40 mVpp) through the input buffer, the delay cell and the
EX-OR to the EX-OR's output pulse. The EX-OR alone, driven by ideal edges, gives the fit of
omega_L and psi. f_fr at codes 0, 32, 64, 96 and 127 is in each file and in the plot below.
The model's equation and definitions: doc/model.md.

## Plots

Made by `make plots` (scripts/plots.tcl, with scripts/model_detune.tcl for the model's
curves) from the run folder of the clean-clone sign-off run of commit 18a2b73 and the model's
parameter files of 2026-12-22 (model/params). The clock phase and the DDJ follow the
specification's Definitions and benches/lockfig.tcl; the script checks its own mean phase,
lock-window start and DDJ against each lock run's post.log before it plots.

| plot | shows |
|---|---|
| ![](plots/fr_code.png) | free-running frequency against code at the five corners: the trim search's readings (markers; passes that read 0, below the target, as open markers on the axis), the model's table (lines), the 4899.5 MHz target |
| ![](plots/lock_transient.png) | clock phase of every rising crossing (UI, unwrapped, anchored at the lock window's first crossing) against time from data start, tt, 40 mVpp and 1 Vpp, lock window shaded (window means 1.139 and 1.088 UI) |
| ![](plots/phase_detune.png) | locked mean clock phase modulo 1 UI against detuning (bit rate / 2 - f_fr), five corners: bench detune at -40 and +40 MHz (filled), the 40 mVpp lock runs at their own detuning, -3.5 to +9.4 MHz (open), and the model at the detune runs' codes from -150 to +150 MHz where it holds lock (lines; its edges: doc/model.md, section Lock edges) |
| ![](plots/ddj.png) | histogram of the lock window's crossings against the fitted 1-UI grid, tt, 40 mVpp: 129 rising and 128 falling crossings, 1.32 ps rms |

## Layout

The drawn T-F/F (doc/tff_layout.png) and EX-OR (doc/xor_layout.png), DRC clean and LVS
matched (run 4). The rest of the macro is not drawn yet.
