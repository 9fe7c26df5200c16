# Tanlock datasheet

Tanlock recovers a 4.8995 GHz half-rate clock from a 9.799 Gb/s NRZ stream by injection
locking a free-running CML master-slave toggle flip-flop to the bit-rate tone of an EX-OR
edge detector (IHP SG13G2, npn13G2 current-mode logic, 2.5 V). A 7-bit tail DAC, set at
start-up by the calibration logic `cal`, puts its free-running frequency on target. There is
no VCO, charge pump or loop filter.

Every figure below names the run that made it. Sign-off run 10 is the clean-clone `.ci/run`
of commit 07704c4 (README, Results); earlier runs are named where a figure comes from one.
Transistor figures of the whole macro simulate the drawn T-F/F and EX-OR extracted
(capacitance only, MOS fingers merged) and the schematics of the other leaves. The phase
model's parameters are those of `make model_params` (model/params, block runs of 2026-12-23
on the drawn T-F/F and EX-OR).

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
3. done and injen rise 41.6 us after en (bench model, five corners, sign-off run 10); the macro
   then locks to the data. A CKDIV that never toggles ends the search at code 127 with done.

## Results

| figure | limit | result (five corners; mismatch 10 samples at tt) | run |
|---|---|---|---|
| free-running frequency at the code reached | 4879.5-4919.5 MHz | 4888.9-4902.8 MHz; 4888.9-4909.9 MHz in mismatch | run 10, lock |
| code reached | | tt 60, ss_cold 95, ss_hot 112, ff_cold 21, ff_hot 22; 58-65 in mismatch | run 10, lock |
| step to the next code | 7-26 MHz (project row) | 17.2-22.8 MHz; **27.4 MHz at ff_cold** (open); 20.4-23.7 MHz in mismatch | run 10, lock |
| lock: mean period off 2 UI, 40 mVpp and 1 Vpp | <= 0.1 % | <= 0.0130 %; <= 0.0185 % in mismatch | run 10, lock |
| lock: phase drift over the window | < 0.05 UI | <= 0.0020 UI; <= 0.0049 UI in mismatch | run 10, lock |
| data-dependent jitter, 40 mVpp | <= 5 ps rms | 1.00-1.32 ps; 1.18-4.83 ps in mismatch | run 10, lock |
| CKDIV over the lock window (project rows) | 153.0097-153.2090 MHz | 153.093-153.128 MHz; 153.075-153.127 MHz in mismatch | run 10, lock |
| lock held at +-40 MHz detuning | <= 0.1 %, < 0.05 UI | <= 0.0103 %, <= 0.0024 UI | run 10, detune |
| loop phase margin, codes 0 and 127 | >= 45 deg | 64.0-75.1 deg | run 10, stability |
| oscillation start, codes 0 and 127 | <= 10 ns | 0.46-9.21 ns (9.21 ns at ff_hot, code 127) | run 10, startup |
| total power, tt, locked to PRBS7 at 40 mVpp | <= 110 mW | 45.3 mW | run 10, power |
| f at code 0 / 127, injection off | <= 4488 / >= 5113 MHz (project rows) | 2975.0-4415.7 / 5154.3-8230.9 MHz | run 10, fcover |
| calibration: final code against the best code | <= 1 LSB | 0 LSB | run 10, model |
| calibration time | <= 50 us | 41.59-41.62 us | run 10, model |
| clock phase drift through 31 identical digits | <= 0.15 UI | 0.0190-0.0588 UI | run 10, model |
| calibration logic: failed checks; X/Z outputs after reset | 0; 0 | 0; 0 | run 10, calbench |
| calibration logic, stock flow: route violations; setup / hold slack slow, fast | 0; >= 0 | 0; 0.776 / 0.259 ns, 1.386 / 0.110 ns | run 10, calflow |
| stretch: lock margin over 0-85 C after calibration at 27 C (model, tt) | >= 0 MHz (printed, no gate) | 10.9 MHz (at 85 C) | run 10, model at tt (model/params/temp) |
| model against transistors at +-40 MHz | <= 0.05 UI | 0.0144-0.0327 UI (tt 0.0208 / 0.0310 at +40 / -40 MHz) | run 10, detune (1) |

(1) Bench detune's post script (benches/detunefig.tcl) runs the phase model beside each
transistor run with the parameters of model/params.

The drawn T-F/F and EX-OR alone, extracted (signoff/tff.toml, signoff/xor.toml, run 10): the
T-F/F with ideal tails runs 3003.1-4377.4 MHz at code 0 and 5195.0-8212.9 MHz at code 127;
the EX-OR's pulse asymmetry (0.61-0.80 ps) and widths (46.3-48.7 ps) meet their rows at five
corners.

Clock amplitude, locked to PRBS7 at the code reached (clock_swing_mv: each window cycle's
peak-to-peak of v(CKP) - v(CKN), averaged over the lock window's 128 cycles; 50 fF a side):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch, 10 samples at tt |
|---|---|---|---|---|---|---|
| 40 mVpp / 1 Vpp (mV differential) | 226.9 / 226.8 | 215.4 / 215.3 | 142.5 / 142.5 | 274.4 / 274.3 | 216.7 / 216.7 | 220.6-248.6 |

(bench lock's post script, benches/lockfig.tcl: sign-off run 10.) At ss_hot the clock swings
142.5 mV, under the 150 mVpp that div32 was tested at; CKDIV still divides by 32 there
(the ckdiv rows). At code 127 at ff_hot, far from any code reached, the free-running clock
swings only 47.5 mV (startup, run 10): the T-F/F runs at 7.44 GHz there.

## Phase model parameters (make model_params, model/params, 2026-12-23, drawn T-F/F and EX-OR)

| corner | f_fr at codes 0 / 64 / 127 (MHz) | latency from the pin (ps) | pulse (ps) | omega_L (1e9 rad/s) | psi (rad) | shift (MHz) |
|---|---|---|---|---|---|---|
| tt | 3616.3 / 4987.4 / 6467.4 | 40.47 | 47.39 | 8.575 | -3.110 | +0.13 |
| ss_cold | 3004.0 / 4244.9 / 5621.9 | 45.47 | 55.01 | 8.416 | -3.119 | +0.02 |
| ss_hot | 3033.9 / 4091.9 / 5175.9 | 49.15 | 56.74 | 5.194 | 3.073 | +0.20 |
| ff_cold | 4359.1 / 6146.4 / 8181.9 | 33.10 | 38.79 | 11.227 | -2.975 | +0.18 |
| ff_hot | 4375.7 / 5871.3 / 7377.2 | 36.33 | 40.86 | 8.205 | -3.109 | +0.23 |

The latency and pulse width that the model uses are the front end's: from each PRBS7
transition at the data pins (40 mVpp) through the input buffer, the delay cell and the
EX-OR to the EX-OR's output pulse. The EX-OR driving the T-F/F gives the fit of omega_L and psi
(the EX-OR alone's latency and pulse are not tabulated for these parameters). f_fr at codes 0, 32, 64, 96 and 127 is in each file and in the plot below.
The model's equation and definitions: doc/model.md.

## Plots

Made by `make plots` (scripts/plots.tcl, with scripts/model_detune.tcl for the model's
curves) from the run folder of sign-off run 10 (commit 07704c4, drawn T-F/F and EX-OR) and the
model's parameter files of 2026-12-23 (model/params). The clock phase and the DDJ follow the
specification's Definitions and benches/lockfig.tcl; the script checks its own mean phase,
lock-window start and DDJ against each lock run's post.log before it plots.

| plot | shows |
|---|---|
| ![](plots/fr_code.png) | free-running frequency against code at the five corners: the trim search's normal readings in bench lock at 40 mVpp (markers; its two coarse readings left out; passes that read 0 as open markers on the axis, none here), the model's table (lines), the 4899.5 MHz target |
| ![](plots/lock_transient.png) | clock phase of every rising crossing (UI, unwrapped, anchored at the lock window's first crossing) against time from data start, tt, 40 mVpp and 1 Vpp, lock window shaded (window means 0.186 and 1.134 UI) |
| ![](plots/phase_detune.png) | locked mean clock phase modulo 1 UI against detuning (bit rate / 2 - f_fr), five corners: bench detune at -40 and +40 MHz (filled), the 40 mVpp lock runs at their own detuning, -3.3 to +10.6 MHz (open), and the model at the detune runs' codes from -150 to +150 MHz where it holds lock (lines; its edges: doc/model.md, section Lock edges) |
| ![](plots/ddj.png) | histogram of the lock window's crossings against the fitted 1-UI grid, tt, 40 mVpp: 129 rising and 128 falling crossings, 1.31 ps rms |

## Layout

The drawn T-F/F (doc/tff_layout.png) and EX-OR (doc/xor_layout.png), DRC clean and LVS
matched (run 10), and simulated extracted in every macro run. The rest of the macro is not
drawn yet.
