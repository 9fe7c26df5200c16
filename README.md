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
 DINP/N ─► inbuf ──► D (L1) ─┬──────────────────────► xor B ─► E (L1) ─► tff ─┬─► CKP/N  4.8995 GHz
 100 Ω     4 limiting        └─► delay (0.5 UI) ─► DD (L0) ─► xor A   inj. pair │   (slave followers)
           stages                                              ▲       ▲      └─► CDP/N ─► div32 ─► CKDIV
                                                                │       │          (master)   ÷32, CML→CMOS   153.1 MHz
 IREF ─► bias ─► VBN, VBH                                    INJEN   TAILM/HOLDM, TAILS/HOLDS, TINJ
                                                                        ▲
                                                     CODE[6:0] ─► dac ──┘
                                                         ▲
 REFCLK (bit rate / 64) ─► cal (SystemVerilog) ◄── CKDIV │   binary search, then INJEN = 1, DONE
                           EN, RST_N ──────────┘ CODE ───┘
```

The EX-OR of the data with a half-bit delayed copy gives a pulse at every transition; a
small pair steers the injection tail TINJ into the master latch's read tail during a pulse
and into the slave's otherwise, so the idle and pulse states are mirror images. Each
T-F/F latch has a read tail and a hold tail under npn cascodes; the DAC steers a fixed
1 mA per latch between them, so the swing (1 mA x 250 ohm) is the same at every code and
the free-running frequency follows the read share of the current (cells/tff.sch).

## Results

Transistor-level figures, each run with the code that its own trim search reached. **Sign-off
run 4** is `bash .ci/run` on a clean clone of commit 56393ad (2026-12-22, empty HOME,
CI=true; **sign-off run 5**, of commit 03a8135, adds the model's block runs and the cid row,
**sign-off run 6**, of commit 6139ca8, the model against transistors (model_match),
and gave the same figures in the transistor rows compared (lock, ddj, detune, startup, power,
stability, fcover, freerun_step)): the drawn T-F/F and EX-OR signed off alone on their extracted netlists
(`signoff/tff.toml`, `signoff/xor.toml`: SIGNOFF PASS each), then `signoff run
signoff/tanlock.toml` (SIGNOFF OPEN), whose whole-macro rows simulate the schematic netlists
of every leaf (the extracted core doubles a run's cost: signoff/pending, extracted_chain).

| row of the specification (bench) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | mismatch, 10 samples at tt |
|---|---|---|---|---|---|---|---|
| code reached (trim search) | | 50 | 85 | 97 | 14 | 10 | 49-56 |
| freerun: fosc_mhz (freerun) | 4879.5-4919.5 MHz | 4893.1 | 4890.1 | 4896.4 | 4903.0 | 4897.9 | 4889.2-4907.3 |
| step to the next code (freerun; project row, R12) | 7-26 MHz | 24.1 | 23.7 | 18.3 | **28.3** (open) | 23.7 | 22.5-25.4 |
| lock_period, 40 mVpp / 1 Vpp (lock) | <= 0.1 % | 0.0139 / 0.0133 | 0.0029 / 0.0126 | 0.0008 / 0.0108 | 0.0101 / 0.0088 | 0.0117 / 0.0109 | <= 0.0198 |
| lock_phase, 40 mVpp / 1 Vpp (lock) | < 0.05 UI | 0.0008 / 0.0011 | 0.0008 / 0.0028 | 0.0022 / 0.0007 | 0.0015 / 0.0013 | 0.0007 / 0.0001 | <= 0.0058 |
| ddj, 40 mVpp (lock) | <= 5 ps rms | 1.32 | 1.53 | 1.47 | 0.87 | 1.06 | 1.44-3.32 |
| detune_period, -40 / +40 MHz (detune) | <= 0.1 % | 0.0018 / 0.0105 | 0.0037 / 0.0091 | 0.0017 / 0.0122 | 0.0058 / 0.0002 | 0.0015 / 0.0107 | |
| detune_phase, -40 / +40 MHz (detune) | < 0.05 UI | 0.0021 / 0.0019 | 0.0005 / 0.0033 | 0.0026 / 0.0001 | 0.0010 / 0.0020 | 0.0015 / 0.0004 | |
| loop_stability, codes 0 / 127 (stability) | >= 45 deg | 68.7 / 65.4 | 66.0 / 64.0 | 70.8 / 66.8 | 67.4 / 64.6 | 75.1 / 71.1 | |
| startup, codes 0 / 127 (startup) | <= 10 ns | 0.66 / 1.56 ns | 0.63 / 1.14 | 1.10 / 4.02 | 0.43 / 0.81 | 0.77 / 8.10 (1) | |
| power, tt only (power) | <= 110 mW | 45.3 mW | | | | | |
| cal_code, cal_time (model, runs 5 and 6: cal.sv on the model with the corner's block runs) | <= 1 LSB, <= 50 us | 0 LSB, 41.61 us | 0, 41.61 | 0, 41.60 | 0, 41.59 | 0, 41.59 | |
| cid (model, run 6: PRBS7, then 31 identical digits at the code reached) | <= 0.15 UI | 0.0379 UI | 0.0384 | 0.0154 | 0.0686 | 0.0462 | |
| cal_bench, cal_reset (calbench: seven tables) | 0, 0 | 0 failed checks, 0 unknown bits | | | | | |
| cal_route, setup / hold slack slow, fast (calflow) | 0; >= 0 ns | 0 violations; slow 0.776 / 0.259 ns, fast 1.386 / 0.110 ns | | | | | |
| model_match, -40 / +40 MHz (detune: the model beside the transistors) (2) | <= 0.05 UI | 0.0296 / 0.0192 | 0.0242 / 0.0128 | 0.0327 / 0.0199 | 0.0191 / 0.0140 | 0.0283 / 0.0207 | |
| templock_stretch (model, tt; stretch row, no gate) (3) | >= 0 MHz | 68.4 MHz | | | | | |

(1) The clock's final swing at code 127, ff_hot, is only about 51 mV differential
peak-to-peak (the T-F/F is RC-limited at 7.9 GHz; startup, sign-off run 3); locked at the
codes reached it is 168.2 (ss_hot) to 291.7 mV (ff_cold), 231.9-268.0 mV over the ten samples
(clock_swing_mv, which bench lock's post script benches/lockfig.tcl now prints: sign-off run
8; doc/datasheet.md).

(2) Sign-off run 6: `bash .ci/run` on a clean clone of commit 6139ca8 (2026-12-22, empty
HOME, CI=true; tff and xor SIGNOFF PASS, tanlock SIGNOFF OPEN on freerun_step and
fcover_code0 alone). Bench detune's post script (benches/detunefig.tcl) runs the model at each
detune run's corner, code and detuning with the parameters of `make model_params`; the model's
phase sits 0.013-0.033 UI ahead of the transistors' at every one. Run 6 gave the same figures
as run 4 in the transistor rows and as run 5 in the model rows (cid 0.0154-0.0686 UI: the
front end's latency and pulse width now in the model).

(3) Bench model at tt (sign-off run 8: the clean-clone `.ci/run` of commit d0676c2, 30.5 min,
200.8 core-minutes, the same verdicts and figures as run 7; first `signoff sim`) with
the block runs over 0-85 C of `make model_params_temp`: calibrated at 27 C (code 50), the
least margin is at 85 C, f_fr 68.7 MHz below the target against a model half-range of
137.0 MHz; 52.9 MHz to the nearer edge counting the centre shift. The model's range is 10-16
MHz wider than the transistors' (doc/model.md, section Lock edges).

At ff_cold every trim pass still solves its operating point only by source stepping (dynamic
and true gmin stepping fail): signoff/pending, R16_margin.

The code range against the corners (R11), free-running frequency at codes 0 and 127,
injection off (bench `fcover`, project rows `fcover_code0` <= 4488 MHz and `fcover_code127`
>= 5113 MHz, 3 sigma of mismatch each side of the target), sign-off run 4, schematic core:

| corner | f at code 0 | f at code 127 | rows (<= 4488 / >= 5113 MHz) |
|---|---|---|---|
| tt | 3765.6 MHz | 6861.9 MHz | met / met |
| ss_cold | 3079.0 MHz | 5904.6 MHz | met / met |
| ss_hot | 3175.8 MHz | 5443.2 MHz | met / met |
| ff_cold | 4516.3 MHz | 8724.5 MHz | missed by 28 MHz / met |
| ff_hot | 4664.0 MHz | 7960.7 MHz | missed by 176 MHz / met |

The schematic T-F/F runs about 4 % above its drawn layout (its MIMs are sized for the drawn
wiring); the drawn T-F/F alone meets both bounds at every corner (below).

Sigma of the untrimmed frequency (R11), 10 mismatch samples at tt (`signoff sim
signoff/tanlock.toml fcover --corner tt --samples 10`, 2026-12-22, schematic core, first
share law): 111 MHz (2.8 %) at code 0 and 91 MHz (1.45 %) at code 127. The T-F/F alone
with ideal tails (bench `tff_fr`, 10 samples, three T-F/Fs a sample) gives 1.0-1.15 %; the
rest comes from outside the T-F/F and is not isolated yet (pending, sigma_cut).

The drawn T-F/F and EX-OR (signoff/tff.toml, signoff/xor.toml; sign-off run 4): DRC clean
(KLayout, one thread), LVS matched, extracted with capacitance only, and their own rows met
at five corners: the T-F/F's free-running frequency with ideal tails at codes 0, 64, 127
(extracted, sign-off run 4: code 0 at 3003.6-4377.9 MHz, the fastest at ff_hot; code 127 at 5194.8-8211.3 MHz, the slowest at ss_hot: 4.8995 GHz inside with 522 and 295 MHz to spare), the EX-OR's pulse asymmetry 0.57-0.92 ps against 2 ps and widths 46.6-49.0 ps.
The first extraction of the T-F/F ran 4.3-5.3 % slow at tt and ss_hot (11.4-11.6 fF of
wiring per timing node); its timing MIMs went from 10.75 to 10.4 um a side to take that back
(R14). Layouts: doc/tff_layout.png, doc/xor_layout.png.

![T-F/F layout](doc/tff_layout.png)

Safe operation (bench `soa`, `make soa`, whole macro, PRBS7 at 1 Vpp, codes 0 and 127, five
corners, 2026-12-22, on the DAC before its share change; no row of the specification reads
it): base-collector forward bias at most 0.283 V; LV MOS at most 1.337 V (ff_cold, the
divider's output inverter, against 1.32 V); least two-level tail 0.513 V at ss_cold (R6:
0.30 V); npn Vce up to 1.848 V in the delay cell (against 1.6 V); T-F/F static swing
236.7-296.3 mV, the latch carrying the injection tail over 280 mV at tt, ss_cold, ss_hot.
The misses are on signoff/pending.

DAC (bench `dacout`, five corners, 2026-12-22, before the share change): output current at
0.25 V within 0.52-1.50 % of that at 0.8 V (R10: 2 %); latch total 0.996-1.061 mA after the
copy's cascode (was 0.905-1.202 mA); TINJ 0.0996-0.1060 mA. Loop stability on the final DAC:
sign-off run 4 above.

## Calibration logic and phase model

`rtl/cal.sv` (ports clk_ref, rst_n, en, ckdiv, code[6:0], injen, busy, done) holds injection
off and searches the code from the MSB: each trial sets a bit, waits 16 REFCLK cycles
(104.5 ns; the settle bench's codes settle within 0.006 MHz after 100 ns), counts both
CKDIV edges over 768 REFCLK cycles in CKDIV's own domain, and keeps the bit if the count is
at most 2 x 768 (the frequency rises with the code). The count crosses into REFCLK's domain
by a request/acknowledge handshake through two-stage synchronisers. After the LSB it measures
the neighbour of the last code and keeps the nearer one, then sets injen and done: eight
measurements, 41.6 us. If CKDIV never toggles, each count times out after 64 cycles and
reads 0, so every bit is kept and the search ends at code 127 with done. If en falls during
the search, it stops: the code stays on the DAC, injen = 1, busy = done = 0. rst_n
(asynchronous) gives code 64, injen = 0, busy = done = 0. A new search starts on a rising en.

The phase model (`model/tanlock_model.sv`, doc/model.md) stands in for the oscillator and
divider, and runs beside the transistors in bench `detune` (row model_match). In bench `calbench` it runs frequency tables (`tests/cases/ftable_*.txt`, from
`scripts/ftables.tcl`): quadratics through whole-macro readings at each corner (f at codes 0
and 127, bench fcover, and the code that the trim search reached at 4899.5 MHz). In bench
`model` and `detune` it takes every parameter from block runs at the corner
(`benches/model_params.tcl`, run by `make -j5 model_params` and committed as
model/params/CORNER.txt with the fingerprint of the netlists and scripts that made it, which
both benches check: the T-F/F with ideal tails at five codes, the EX-OR driving it for shift,
the front end from the data pins for latency and pulse width, and two locked runs with 1010
data for the injection strength and phase; a third locked run, outside the fit, checks it).
The comparison with transistors: doc/model.md, section Against transistors.

Results: bench `model` (sign-off run 6; cal.sv driving the model with the corner's block
runs, one calibration from reset, then PRBS7 and 31 identical digits) ends on the best code
at all five corners in 41.59-41.61 us, and drifts 0.0154-0.0686 UI through the digits (the
most at ff_cold, where the code reached sits 11.6 MHz above the target in the model's
table). Its block runs: EX-OR latency 7.6-11.8 ps, pulse 47.6-48.9 ps, omega_l 5.8-11.3e9
rad/s (the least at ss_hot), static shift -0.07 to -0.41 MHz; the model with these lands
within 0.013 rad of the transistor block's locked phase at +-30 MHz and at +90 MHz, a
detuning outside the fit; 112-159 core-seconds of ngspice a corner (make model_params, about
2 core-minutes a corner with the front end). Bench `calbench`
(sign-off run 4; the self-checking testbench on the five corner tables and the two edge
tables: a full calibration, en falling mid-search, rst_n mid-search and a restart, CKDIV
stuck low) fails no check and leaves no output bit X or Z at any clock edge after reset.
The planted logic fault (tests/faults/cal_keep_rule_slip.patch: the keep rule's comparison
reversed) fails 21 checks over the seven tables and is caught by the cal_bench row (sign-off
run 4). Bench `calflow` (sign-off run 4; the
stock OpenROAD flow on sg13g2_stdcell, CORNERS slow fast, then OpenSTA at each Liberty alone
with 5 % derates early and late; REFCLK 6.531 ns, CKDIV 3.5 ns, asynchronous to each other):
0 violations after detailed routing; setup / hold slack 0.776 / 0.259 ns at slow and
1.386 / 0.110 ns at fast Liberty; 4206 instances with fill and taps on a 200 x 200 um die;
about 4 core-minutes on 2 cores (a run on 2026-12-22 beside other work: 218 s user, 20 s
system, 160 s wall).

## Trim search: cost and accuracy (design review R15, R23)

Every whole-macro deck repeats the trim search (benches/include/trim.spice) before it
measures. Its passes use the trapezoidal method at 2 ps, stop at 5.5 ns, and never simulate
a code twice; a reading keeps the freerun definition's window, 16 cycles from the first
rising crossing after 2 ns. Against the gear method at 1 ps over the same window (whole
macro, injection off, scratch deck under `signoff sim`, 2026-12-22, schematic core, DAC as
of that morning):

| corner, code | gear 1 ps (MHz) | trapezoidal 2 ps (MHz) | difference |
|---|---|---|---|
| ss_cold, 0 | 3350.10 | 3350.10 | 0.00 |
| ss_cold, 64 | 4308.40 | 4308.38 | -0.02 |
| ss_cold, 127 | 5326.08 | 5326.03 | -0.05 |
| ff_cold, 0 | 4777.78 | 4777.81 | +0.03 |
| ff_cold, 64 | 6319.92 | 6319.90 | -0.02 |
| ff_cold, 127 | 8108.46 | 8108.14 | -0.32 |

The review's proposal (1 ns of settling, 8 cycles, a coarser step) reads up to +6.5 MHz
(1 ps) or -16 MHz (gear, 2 ps) off, because the macro's frequency still drifts for
nanoseconds after the start (doc/failures.md).

The search itself no longer bisects. It reads codes 32 and 96, then steps by the secant of
its two latest readings to 4899.5 MHz, rounded and kept inside the bracket of codes read at
or below and above the target (the bracket's midpoint where the two readings do not rise
with code), until the bracket closes on two neighbouring codes; both then hold 16-cycle
readings and the nearer to the target is kept, which on a rising f(code) is the binary
search's decision and pair. A search pass may decide on the first 8 cycles (below about
4857 MHz 16 cycles do not fit in 5.5 ns); only 16-cycle readings choose the code and give
the step. The binary search stays as the reference (benches/include/trim_binary.spice):
bench trimcheck runs both on the same corner and mismatch sample (`make -j2 trimcheck`,
2026-12-23, drawn core, run folders build/work/trimcheck-*, summary
build/trimcheck/summary.txt; 45 core-minutes for 15 runs):

| run | code (binary = secant) | simulated passes, binary / secant | f_fr at the code (MHz) |
|---|---|---|---|
| tt | 60 | 7 / 5 | 4892.09 |
| ss_cold | 95 | 7 / 4 | 4902.65 |
| ss_hot | 112 | 7 / 4 | 4902.84 |
| ff_cold | 21 | 7 / 4 | 4888.89 |
| ff_hot | 22 | 7 / 5 | 4899.64 |
| tt, samples 1-10 (the seeds of the rows with 10 samples) | 63, 62, 59, 65, 64, 65, 65, 58, 61, 62 | 70 / 44 | 4888.90-4909.90 |

Every run reached the binary search's code, with 66 simulated passes against 105 (37 %
fewer). A lock run at tt (`signoff sim signoff/tanlock.toml lock --corner tt`, 2026-12-23,
two runs in parallel) took 199 core-seconds a run against 235 with the binary search, with
the same code and figures. tests/trim_test.tcl (`make unit`) runs both searches in ngspice on
a stand-in clock whose frequency follows a known law of the code, against references computed
from the law: rising, curved and MSB-step laws, the range's two ends, slow codes, a moving
mismatch probe and the 12-simulation limit.

CI: `bash .ci/run` took 30 min on 8 cores and 202 core-minutes in sign-off run 4 (12028 s
user, 81 s system), and 30.5 min and 210 core-minutes in sign-off run 5 (12522 s user, 78 s
system), with the model's block runs (about 13 core-minutes over five corners), against the
budget of 200 (R15; signoff/pending, ci_budget). Sign-off run 6 (commit 6139ca8), with the
block runs moved out to `make model_params`, took 39 min and 220 core-minutes (13091 s user,
85 s system) while two other jobs of up to five ngspice runs shared the 8 cores, so its time
is not comparable; sign-off run 7 (commit af648a5, the machine otherwise idle, with the
temperature stretch at tt and the new tests) took 30.0 min and 202.6 core-minutes (12068 s
user, 87 s system), the same verdicts. From its run folders' times (one core each): lock 20
runs, 91 min in all; detune 10 runs, 45; freerun 15 runs, 31; startup 11; fcover, power 4
each; stability 2; the rest (the drawn leaves' sign-off runs, calflow, faults, tests) about
15. Sign-off run 3 had taken 431 core-minutes,
most of it in ff_cold runs whose operating point failed at every trim pass. The drawn leaves'
configurations take under 3 min each. Each
bench's time a run, from its run folder's files at CI's full load (one core each): lock
10 min, detune 11, power 10, freerun 4, startup 2, fcover 2, stability under 1; with other
work beside them, a lock deck at ss_cold took 554 core-seconds and freerun 209 (2026-12-22).

Crossing corners (Tanlock specification, section Conditions; `make -j2 crossings`,
2026-12-22, commit 6139ca8's circuits, 34 runs, about 19 core-minutes, run folders
build/sweep/crossings-BENCH-CORNER; signoff/crossings.toml, crossings_tff.toml,
crossings_xor.toml): slow MOS with `bcs` res and cap and `wcs` HBT at 2.375 V, -20 and 85 C
(`x_ss_bcs_cold`, `x_ss_bcs_hot`); fast MOS with `wcs` res and cap and `bcs` HBT at 2.625 V
-20 C and 2.375 V 85 C (`x_ff_wcs_cold`, `x_ff_wcs_hot`); `sf` and `fs` MOS at 2.5 V, 27 C with
typical passives (slow and cold, and fast and hot at low supply, are ss_cold and ff_hot). The
code range holds at every crossing (fcover: f(0) at most 4426.9 MHz at `x_ss_bcs_hot`, f(127)
at least 6112.0 MHz at `x_ff_wcs_hot`), inside the five corners' envelope; so do the drawn
T-F/F (3048.4-4205.9 MHz at code 0, 5817.9-7171.6 MHz at code 127) and EX-OR (asymmetry
0.72-0.92 ps, widths 46.6-49.0 ps). The DAC holds R10 at 0.45-1.52 % with latch totals of
0.999-1.062 mA, every loop keeps at least 64.4 deg, and the macro's operating point solves at
codes 0-127 at all six. Bench soa misses at fast MOS with `wcs` passives: base-collector
forward bias 0.335 V (EX-OR QA3, `x_ff_wcs_cold`) and 0.306 V (`x_ff_wcs_hot`) against 0.3 V,
and the T-F/F's static swing 287.6-317.6 mV against 220-280 mV: the latch total does not
follow the resistor corner (1.0622 mA at both `x_ff_wcs_cold` and ff_cold), so every swing
scales with rppd (dac_gain, R13). At `x_ff_wcs_hot`, code 0, soa's static-swing transient
stopped (timestep too small at 1.607 ns); it now runs at a 1 ps maximum step and solves
(swing 278.1-303.2 mV, base-collector bias 0.306 V).
Both stay in signoff/pending under `crossings`.

Design review R1's start phase (`make startphase`: bench startphase of signoff/blocks.toml,
the lock bench at tt and 40 mVpp with the data start moved by 0, 0.25, ... 1.75 UI,
2026-12-22, run folders build/sweep/startphase): all eight lock, period error at most
0.0139 %, phase drift at most 0.0023 UI, DDJ 1.319 ps at each; the locked phase is 0.1393 to
0.1396 UI modulo 1 UI, in one state (1.139 UI) from starts 0 and 1.25-1.75 UI and in the other
(0.140 UI) from 0.25-1.0 UI. The phase model's own sweep (`make model_startphase`, every
corner, -40 / 0 / +40 MHz) locks from every start, spread at most 0.0001 UI modulo 1 UI.

Design review R11's mismatch at the hot corners (`make freerun_mc`: bench freerun with 5
samples at ss_hot and at ff_hot, 2026-12-22, commit 370783e, run folders
build/sweep/freerun_mc-*): ss_hot 4891.6-4908.1 MHz at codes 95-108, step 15.9-19.3 MHz;
ff_hot 4889.5-4910.2 MHz at codes 9-16, step 22.5-24.3 MHz: every sample within the freerun
row's 4879.5-4919.5 MHz.

Block benches run by hand (`signoff sim signoff/tanlock.toml BENCH --corner C`); no row of
the specification reads them:

| bench | what | result |
|---|---|---|
| lockrange (R1, R4, R18; signoff/blocks.toml, make lockrange) | front end (input buffer, delay cell, EX-OR) driving the T-F/F with ideal tails at the code nearest 4.8995 GHz, PRBS7 at 40 mVpp; lock edges by bisection (2.8 MHz) from f_fr with INJEN = 0 | half-range 141.3 (tt), 138.4 (ss_cold), 107.5 (ss_hot), 158.1 (ff_cold), 138.4 MHz (ff_hot); centre shift -8.4 to 0 MHz; R18's budget half-range - 2 (40 + abs(centre)) 16.3-78.1 MHz, least at ss_hot; schematic, 2026-12-22; 12-15 core-minutes a corner; the logic-divider threshold (R3) not measured |
| settle (second review, case 1) | bias, DAC and T-F/F, injection off; code 64 to 96 and 64 to 32 | within 2 MHz of the final frequency after 23.0 / 23.6 ns (tt) and 28.7 / 31.6 ns (ss_hot); within 0.006 MHz 100 ns after the step (2026-12-21, first-cut DAC; not rerun) |
| inbuf | input buffer, 40 mVpp and 1 Vpp | gain 31.2-40.9 dB, -3 dB 9.35-13.7 GHz, no phase reversal at 1 Vpp; base-collector bias 0.2895 V at 1 Vpp (ss_cold), five corners, 2026-12-22 |
| div32 | divider and CML-to-CMOS at 3.5, 4.9, 7 GHz | divides by 32 at every corner; duty 46.7-49.4 %; 1.94-2.45 mA from VCC; five corners, 2026-12-22 |
| dacop | whole macro, operating point at codes 0, 16, 32, 64, 127 | see (1) above |

## Set-up and use

Two commands, from a fresh clone on a machine of this project's kind (the kit IHP SG13G2
under `$PDK_ROOT`; ngspice, xschem, Magic, KLayout, Netgen, OpenROAD with Yosys and the
OpenROAD flow scripts under /opt/orfs/flow (or `$FLOW_HOME`), and `signoff` installed;
`.ci/run` installs make, Tcl, Icarus Verilog, ImageMagick and the DejaVu fonts from Debian
packages where missing):

    make demo      # the main job: the whole chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp
                   # (two runs in parallel, about 10 min; prints the lock figures)
    bash .ci/run   # the tests: installs what they use, then `make test`

`make test` netlists the xschem leaves, draws the layouts (Magic), runs the measurement
scripts' own tests (`make unit`), then `signoff run` on `signoff/tff.toml`,
`signoff/xor.toml` and `signoff/tanlock.toml` (every bench at every corner and mismatch
sample, and the planted faults), and prints `signoff/pending`. Longer sweeps outside CI, each
with its results recorded above: `make soa`, `make -j5 model_params` and `make
model_params_temp` (the phase model's block runs, committed under model/params), `make -j5
lockrange`, `make startphase`, `make freerun_mc`, `make -j2 crossings`, `make plots`, `make
model_startphase`, `make model_lockedges`.

The project's sign-off is the machine's `signoff` command, a tool that the project needs
and does not contain. Its last line is its verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`,
which lists every row, cell and fault of the specification that is not met or not built
yet, with its reason and best figure.

## Layout of the project

| path | what |
|---|---|
| `cells/*.sch` | leaf cells (xschem): bias, inbuf, delay, xor, tff, dac, div2, cml2cmos |
| `spice/` | the levels above: `div32.spice`, `tanlock.spice` (the macro) |
| `layout/` | the drawn leaves, one Magic Tcl script each (`tff.tcl`, `xor.tcl`), and the scripts of their pictures |
| `model/params/` | the phase model's parameters at each corner, generated by `make model_params` (block runs; do not edit) |
| `benches/` | ngspice decks: `lock`, `freerun`, `detune`, `power`, `startup`, `stability` (rows of the specification), `fcover` (project rows), `tff_fr`, `xor_pulse` (the drawn leaves' rows), block benches `soa`, `dacout`, `dacop`, `inbuf`, `div32`, `settle`; `include/` holds the whole-chain fixture and the trim search; `lockfig.tcl` and `soa.tcl` compute figures; `calbench.tcl` and `model.tcl` (Icarus benches of the calibration around the phase model; `calbench/cal_tb.sv` is their testbench), `model_params.tcl` (the model's block runs, bench `model_params` of signoff/model_params.toml, `make model_params`; `model_params/fit.tcl` the injection fit, `model_params/params.tcl` the parameter files and front-end readings, `model_params/modelrun.tcl` the model run beside a transistor run, `model_params/model_tb.sv` its testbench), `detunefig.tcl` (bench detune's figures and model_err_ui), `lockrange.tcl` and `startphase.sp` (block and sweep benches of signoff/blocks.toml: the PRBS7 locking range and centre shift, the data's start phase) |
| `rtl/cal.sv` | the start-up calibration (SystemVerilog) |
| `model/tanlock_model.sv` | the timed phase model (doc/model.md) |
| `flow/cal/` | the stock OpenROAD flow's configuration and constraints for `rtl/cal.sv` |
| `scripts/patterns.tcl` | writes the PRBS7 and CID patterns into `tests/cases/` |
| `scripts/ftables.tcl` | writes the phase model's frequency tables (`tests/cases/ftable_*.txt`) |
| `scripts/model_params_commit.tcl` | commits one corner's block-run parameters to model/params (`make model_params`) |
| `scripts/plots.tcl`, `plots_lib.tcl`, `model_detune.tcl` | the datasheet's plots, doc/plots/*.png (`make plots`), and the model's locked phase against detuning for them |
| `scripts/calflow.tcl` | bench `calflow`: the stock flow on `rtl/cal.sv`, then timing at slow and fast Liberty; `calflow_read.tcl` reads its reports |
| `tests/` | `lockfig_test.tcl`, `soa_test.tcl`, `model_test.tcl`, `model_fit_test.tcl`, `model_params_test.tcl`, `plots_test.tcl`, `calflow_test.tcl` (the measurement scripts', the model's, its fit's and parameters', and the plots' tests), `faults/` (planted faults), `cases/` |
| `signoff/` | `tanlock.toml` (cells, benches, project rows, faults), the locked `tanlock.limits.toml`, `tff.toml` and `xor.toml` (the drawn leaves alone), `model_params.toml` (the phase model's block runs, make model_params), `blocks.toml` (block and sweep benches outside CI: lockrange, startphase), `crossings.toml`, `crossings_tff.toml`, `crossings_xor.toml` (the crossing corners, make crossings), `pending` |
| `doc/datasheet.md` | the datasheet (pins, conditions, calibration sequence, results; plots not made yet) |
| `doc/design_review.rst` | each design-review finding, what covers it and its result |
| `doc/failures.md` | each design failure: what, cause, fix |
| `doc/model.md` | the phase model: its equation, parameters, tests, and what is not built yet |
