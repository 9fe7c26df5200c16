# Tanlock

Tanlock is a clock recovery macro for a machine-vision image sensor. It takes its
neighbour's 9.799 Gb/s NRZ stream and recovers a 4.8995 GHz half-rate clock by injection
locking a free-running master-slave toggle flip-flop (T-F/F) to the bit-rate tone of an
EX-OR edge detector, after Murata and Otsuji, "A novel clock recovery circuit for fully
monolithic integration" (IEEE Trans. MTT, 1999), section II. It is built on IHP SG13G2 in
npn13G2 current-mode logic (CML) from 2.5 V. A 7-bit tail DAC, set at start-up by a
calibration that counts the divided clock, puts the T-F/F's free-running frequency on
target. There is no VCO, charge pump or loop filter.

```
 DINP/N ─► inbuf ──► D (L1) ─┬──────────────────────► xor B ─► E (L1) ─► tff ─┬─► ckac ─► CKP/N  4.8995 GHz
 100 Ω     4 limiting        └─► delay (0.5 UI) ─► DD (L0) ─► xor A   inj. pair │   (slave followers, AC-coupled pins)
           stages                                              ▲       ▲      └─► CDP/N ─► div32 ─► CKDIV
                                                                │       │          (master)   ÷32, CML→CMOS   153.1 MHz
 IREF ─► bias ─► VBN, VBH, VBX (xor tails)                   INJEN   TAILM/HOLDM, TAILS/HOLDS, TINJ
                                                                        ▲
                                                     CODE[6:0] ─► dac ──┘
                                                         ▲
 REFCLK (bit rate / 64) ─► cal (SystemVerilog) ◄── CKDIV │   binary search, then INJEN = 1, DONE
                           EN, RST_N ──────────┘ CODE ───┘
```

The EX-OR of the data with a half-bit delayed copy gives a pulse at every transition; a
small pair steers the injection tail TINJ into the master latch's read tail during a pulse
and into the slave's otherwise, so the idle and pulse states are mirror images. The clock
pins are AC-coupled to the slave latch's followers (`ckac`), so no offset of the latches
reaches the clock's crossings. Each
T-F/F latch has a read tail and a hold tail under npn cascodes; the DAC steers a fixed
1 mA per latch between them, so the swing (1 mA x 250 ohm) is the same at every code and
the free-running frequency follows the read share of the current (cells/tff.sch). INJEN
swaps the EX-OR's two tails (the Gilbert cell's and the idle forcing's), whose gates take
their charge from VBX, a bias line of their own, so an INJEN edge leaves VBN, the DAC's
reference, where it was.

## Results

Transistor-level figures, each run with the code that its own trim search reached.
**Sign-off run 16** is `bash .ci/run` on a clean clone of commit bc954dc (2026-12-24, empty
HOME, CI=true; exit 0 in 23 min 22 s): the drawn T-F/F and EX-OR, common-centroid, signed off
alone on their extracted netlists (`signoff/tff.toml`, `signoff/xor.toml`: SIGNOFF PASS each),
then `signoff run signoff/tanlock.toml` (SIGNOFF OPEN on freerun_step alone), whose
whole-macro rows simulate **the drawn T-F/F and EX-OR extracted** (Magic's extraction with
each MOS device's gate fingers merged, `make pex`; capacitance only) and the schematics of
the leaves not drawn (bias, inbuf, delay, dac, div2, cml2cmos, ckac). The clock pins are
AC-coupled (ckac, design review R22); the EX-OR's switched tails sit on VBX, a bias line of
their own. The phase model's rows take every parameter from block runs made inside the same
run (doc/model.md). The four planted faults (two circuit, one of them moving a model figure,
one layout, one logic) are caught: loop_stability 30.7 deg, cal_bench 21 failed checks,
cal_code 62 LSB.

| row of the specification (bench) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch, 10 samples at tt |
|---|---|---|---|---|---|---|---|
| code reached (trim search, in bench lock) | | 65 | 94 | 108 | 28 | 32 | 60-69 |
| freerun: fosc_mhz (lock at 40 mVpp, its trim search) | 4879.5-4919.5 MHz | 4907.2 | 4906.1 | 4902.0 | 4895.4 | 4900.8 | 4887.0-4911.4 |
| step to the next code (lock; project row, R12) | 7-26 MHz | 24.8 | 25.5 | 21.1 | **28.6** (open) | 23.8 | 24.3-26.3 (1) |
| lock_period, 40 mVpp / 1 Vpp (lock) | <= 0.1 % | 0.0103 / 0.0107 | 0.0054 / 0.0057 | 0.0009 / 0.0012 | 0.0082 / 0.0087 | 0.0059 / 0.0063 | <= 0.0139 |
| lock_phase, 40 mVpp / 1 Vpp (lock) | < 0.05 UI | 0.0003 / 0.0004 | 0.0018 / 0.0020 | 0.0006 / 0.0003 | 0.0006 / 0.0005 | 0.0009 / 0.0010 | <= 0.0033 |
| ddj, 40 mVpp (lock) | <= 5 ps rms | 1.26 | 1.73 | 1.83 | 0.93 | 1.02 | 1.11-1.99 |
| clock's duty error, 40 mVpp (lock; printed, no row; R22) | | +0.006 ps | +0.013 | +0.014 | +0.006 | +0.008 | -0.250 to +0.209 |
| CKDIV over the window, 40 mVpp / 1 Vpp (lock; project rows ckdiv, ckdiv_mc) | 153.0097-153.2090 MHz | 153.078 / 153.081 | 153.100 / 153.103 | 153.121 / 153.121 | 153.106 / 153.104 | 153.107 / 153.107 | 153.084-153.127 |
| clock swing at CKP/CKN, 40 mVpp (lock; printed, no row) | | 199.5 mV | 196.1 | 147.7 | 232.3 | 185.0 | 188.2-210.6 |
| injstep_period, INJEN rising 5 ns before / at data start, 40 mVpp (injstep; project rows) (2) | <= 0.1 % | 0.0103 / 0.0104 | 0.0073 / 0.0092 | 0.0006 / 0.0003 | 0.0080 / 0.0081 | 0.0059 / 0.0058 | |
| injstep_phase, the same (injstep; project rows) (2) | < 0.05 UI | 0.0004 / 0.0004 | 0.0004 / 0.0010 | 0.0007 / 0.0012 | 0.0008 / 0.0009 | 0.0008 / 0.0008 | |
| detune_period, -40 / +40 MHz (detune) | <= 0.1 % | 0.0022 / 0.0034 | 0.0036 / 0.0043 | 0.0015 / 0.0007 | 0.0065 / 0.0031 | 0.0024 / 0.0025 | |
| detune_phase, -40 / +40 MHz (detune) | < 0.05 UI | 0.0001 / 0.0003 | 0.0018 / 0.0016 | 0.0010 / 0.0003 | 0.0009 / 0.0007 | 0.0009 / 0.0010 | |
| loop_stability, codes 0 / 127 (stability) | >= 45 deg | 68.7 / 65.4 | 66.1 / 64.0 | 70.8 / 66.8 | 67.4 / 64.6 | 75.1 / 71.1 | |
| startup from the settled operating point, 1 uA for 10 ps, injection off, codes 0 / 127 (startup) (3) | <= 10 ns | 0.58 / 1.20 ns | 0.66 / 0.92 | 0.86 / 2.44 | 0.47 / 0.70 | 0.73 / 3.29 (4) | |
| power, tt only (power) | <= 110 mW | 46.4 mW | | | | | |
| fcover: f at code 0 / 127, injection off (project rows, R11) | <= 4488 / >= 5113 MHz | 3444.0 / 6594.1 | 2843.4 / 5790.1 | 2903.9 / 5310.8 | 4133.2 / 8261.6 | 4179.5 / 7458.5 | |
| cal_code, cal_time (model: cal.sv on the model, parameters from the run's own block runs) | <= 1 LSB, <= 50 us | 0 LSB, 41.59 us | 0, 41.62 | 0, 41.61 | 0, 41.60 | 0, 41.59 | |
| cid (model: PRBS7, then 31 identical digits at the code reached) | <= 0.15 UI | 0.0546 UI | 0.0627 | 0.0454 | 0.0332 | 0.0066 | |
| cal_bench, cal_reset (calbench: seven tables) | 0, 0 | 0 failed checks, 0 unknown bits | | | | | |
| cal_route, setup / hold slack slow, fast (calflow) | 0; >= 0 ns | 0 violations; slow 0.776 / 0.259 ns, fast 1.386 / 0.110 ns | | | | | |
| model_match, -40 / +40 MHz (detune: the model beside the transistors) (5) | <= 0.05 UI | 0.0264 / 0.0201 | 0.0243 / 0.0160 | 0.0234 / 0.0174 | 0.0213 / 0.0184 | 0.0179 / 0.0144 | |
| templock_stretch (model, tt; stretch row, no gate) (6) | >= 0 MHz | 35.0 MHz | | | | | |

(1) The row reads the nominal run at each corner; over the ten samples at tt the step reaches
26.3 MHz (sample 2), over 26 as at ff_cold (signoff/pending, freerun_step). The mismatch
duty errors and DDJ at ss_hot, which CI does not run: `make lock_mc` (doc/runs.md).

(2) The lock run from the operating point at INJEN = 0, INJEN rising in 60 ps as the
calibration raises it at done, judged by the lock rows' window and limits. CI runs tt (sign-off
run 16); the other corners are `make -j4 injstep` (2026-12-24, the same decks; its tt figures
equal run 16's). The clock lies at its locked phase (within 0.1 UI) 0-2.24 ns after an edge at
data start; the EX-OR's tails draw the edge's charge from VBX, which falls 34-48 mV, while VBN
moves 0.7-1.6 mV (doc/runs.md).

(3) Measured from the settled operating point, not from power-up: after a 1 ns supply ramp the
DAC's tail currents take 1.2-2.1 us to come within 1 % of their final values (bench powerup),
and the clock settles only with them; the datasheet's calibration sequence waits 10 us before
en.

(4) At code 127, ff_hot, the T-F/F runs far above the target and its clock swings 71.3 mV at
the pins, so t_osc is 3.29 ns (signoff/pending, clock_swing_top). Locked at the codes
reached the clock swings 147.7 (ss_hot) to 232.3 mV (ff_cold).

(5) Bench detune's post script makes block runs at each detune run's code on that run's own
netlists (injection strength and phase, latency, pulse width, shift), then runs the model at
the same code and detuning with the run's trim reading as f_fr.

(6) Calibrated at 27 C; block runs at 0, 27 and 85 C, the model's parameters linear between
them: the least margin is at 85 C, 35.0 MHz (11.1 MHz from the fixed bit rate to the nearer
lock edge). The full sweep every 5 C (`make model_params_temp`, `make templock_full`,
2026-12-24) gives 35.9 MHz. The model's lower lock edges lie 20-37 MHz outside the
transistors' (signoff/pending, model_lockedge).

CI's cost: run 16 used **150.3 core-minutes** (8940.2 s user, 74.9 s system) against the
project's budget of 200, and 23 min 22 s on 8 cores; the injstep rows added two whole-macro
runs at tt. Runs 14 and 15 of the decks before it used 346 and 348.5 core-minutes (49 min 30
s), when every whole-macro run took 1.8-2.5 times as long as in runs 10 and 13: the machine's
speed varies by more than two to one, and at the slow speed a 2-core machine would need about
175 min against CI's 120. Earlier runs' costs and the per-bench times: doc/runs.md.

## Set-up and use

Two commands, from a fresh clone on a machine of this project's kind (the kit IHP SG13G2
under `$PDK_ROOT`; ngspice, xschem, Magic, KLayout, Netgen, OpenROAD with Yosys and the
OpenROAD flow scripts under /opt/orfs/flow (or `$FLOW_HOME`), and `signoff` installed;
`.ci/run` installs make, Tcl, Icarus Verilog, ImageMagick and the DejaVu fonts from Debian
packages where missing):

    make demo      # the main job: draws and extracts the T-F/F and EX-OR, then the whole
                   # chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp, on the drawn core
                   # (two runs in parallel; 2 min 43 s from a clean clone, 5.1 core-
                   # minutes, 2026-12-23; prints the lock figures)
    bash .ci/run   # the tests: installs what they use, then `make test`

`make test` netlists the xschem leaves, draws the layouts (Magic) and extracts them (`make
pex`: the sign-off's extraction, MOS fingers merged by layout/extract.tcl), runs the measurement
scripts' own tests (`make unit`), then `signoff run` on `signoff/tff.toml`,
`signoff/xor.toml` and `signoff/tanlock.toml` (every bench at every corner and mismatch
sample, the phase model's block runs inside benches model and detune, and the planted
faults), and prints `signoff/pending`. Longer sweeps outside CI are make targets whose results
are recorded in doc/runs.md (failures too): `make soa`, `make -j5 model_params` and `make
model_params_temp` (the phase model's block runs, kept under model/params as the datasheet's
record), `make templock_full`, `make -j2 trimcheck`, `make -j5 lockrange`, `make startphase`,
`make freerun_mc`, `make -j2 crossings`, `make plots`, `make model_startphase`, `make
model_lockedges`, `make lock_mc`, `make -j4 injstep`. What each script and bench does: doc/code_notes.md and
doc/model.md.

The project's sign-off is the machine's `signoff` command, a tool that the project needs
and does not contain. Its last line is its verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`,
which lists every row, cell and fault of the specification that is not met or not built
yet, with its reason and best figure.

## Layout of the project

| path | what |
|---|---|
| `cells/*.sch` | leaf cells (xschem): bias, inbuf, delay, xor, tff, dac, div2, cml2cmos, ckac |
| `spice/` | the levels above: `div32.spice`, `tanlock.spice` (the macro) |
| `layout/` | the drawn leaves, one Magic Tcl script each (`tff.tcl`, `xor.tcl`), `extract.tcl` (their extraction with MOS fingers merged, `make pex`), and the scripts of their pictures |
| `model/params/` | the phase model's parameters at each corner and, at tt, every 5 C, generated by `make model_params` and `make model_params_temp` (block runs; the datasheet's record and the plots' input; no row reads them) |
| `benches/` | ngspice decks: `lock`, `freerun`, `detune`, `power`, `startup`, `stability` (rows of the specification), `fcover`, `injstep` (project rows; `injstep` steps INJEN as the calibration raises it), `tff_fr`, `xor_pulse` (the drawn leaves' rows), block benches `soa`, `dacout`, `dacop`, `inbuf`, `div32`, `settle`, `powerup` (the bias cell and the DAC from a supply ramp); `include/` holds the whole-chain fixture and the trim searches (`trim.spice`, the secant search every whole-macro deck runs; `trim_binary.spice`, the binary one, bench `trimcheck`'s reference); `lockfig.tcl` and `soa.tcl` compute figures; `calbench.tcl` and `model.tcl` (Icarus benches of the calibration around the phase model; `calbench/cal_tb.sv` is their testbench; bench model makes its block runs first), `model_params.tcl` (the model's block runs, run by benches model and detune, and by `make model_params`; `model_params/fit.tcl` the injection fit, `model_params/params.tcl` the parameter files and front-end readings, `model_params/modelrun.tcl` the model run beside a transistor run, `model_params/model_tb.sv` its testbench), `detunefig.tcl` (bench detune's figures, its block runs and model_err_ui), `lockrange.tcl` and `startphase.sp` (block and sweep benches of signoff/blocks.toml: the PRBS7 locking range and centre shift, the data's start phase) |
| `rtl/cal.sv` | the start-up calibration (SystemVerilog) |
| `model/tanlock_model.sv` | the timed phase model (doc/model.md) |
| `flow/cal/` | the stock OpenROAD flow's configuration and constraints for `rtl/cal.sv` |
| `scripts/patterns.tcl` | writes the PRBS7 and CID patterns into `tests/cases/` |
| `scripts/ftables.tcl` | writes the phase model's frequency tables (`tests/cases/ftable_*.txt`) |
| `scripts/model_params_commit.tcl` | commits one corner's block-run parameters to model/params (`make model_params`) |
| `scripts/templock_full.tcl` | the temperature stretch from the full 0-85 C sweep (`make templock_full`) |
| `scripts/plots.tcl`, `plots_lib.tcl`, `model_detune.tcl` | the datasheet's plots, doc/plots/*.png (`make plots`), and the model's locked phase against detuning for them |
| `scripts/trimcheck_summary.tcl` | the summary of `make trimcheck` |
| `scripts/calflow.tcl` | bench `calflow`: the stock flow on `rtl/cal.sv`, then timing at slow and fast Liberty; `calflow_read.tcl` reads its reports |
| `tests/` | `lockfig_test.tcl`, `soa_test.tcl`, `model_test.tcl`, `model_fit_test.tcl`, `model_params_test.tcl`, `plots_test.tcl`, `lockrange_test.tcl`, `calflow_test.tcl`, `extract_test.tcl`, `trim_test.tcl` (the measurement scripts', the model's, its fit's and parameters', the plots', the extraction's and the trim searches' tests), `faults/` (planted faults), `cases/` (generated patterns and tables; hand-written inputs under `cases/extract/`, `cases/trim/`) |
| `signoff/` | `tanlock.toml` (cells, benches, project rows, faults), the locked `tanlock.limits.toml`, `tff.toml` and `xor.toml` (the drawn leaves alone), `model_params.toml` (the phase model's block runs, make model_params), `blocks.toml` (block and sweep benches outside CI: lockrange, startphase), `crossings.toml`, `crossings_tff.toml`, `crossings_xor.toml` (the crossing corners, make crossings), `pending` |
| `doc/datasheet.md` | the datasheet (pins, conditions, calibration sequence, results, plots) |
| `doc/design_review.rst` | each design-review finding, what covers it and its result |
| `doc/failures.md` | each design failure: what, cause, fix |
| `doc/model.md` | the phase model: its equation, block runs, tests, and what is not built yet |
| `doc/runs.md` | the record of runs: comparisons, sweeps outside CI, earlier sign-off runs and their cost |
| `doc/code_notes.md` | what each script, bench and include does, its inputs and figures |
