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
                                                     CODE[6:0] ─► dac ──┘   (calibration logic: later issue)
```

The EX-OR of the data with a half-bit delayed copy gives a pulse at every transition; a
small pair steers the injection tail TINJ into the master latch's read tail during a pulse
and into the slave's otherwise, so the idle and pulse states are mirror images. Each
T-F/F latch has a read tail and a hold tail under npn cascodes; the DAC steers a fixed
1 mA per latch between them, so the swing (1 mA x 250 ohm) is the same at every code and
the free-running frequency follows the read share of the current (cells/tff.sch).

## Results

Transistor-level figures on the schematic netlists (no layout yet), with the code that
the trim search reaches (code 62 at tt). Each figure names the bench, corner and run that
made it: "sim" is `signoff sim signoff/tanlock.toml BENCH --corner tt --samples 0` on
2026-12-21; run times are one ngspice thread each, measured with 7 other runs on 8 cores.

| row of the specification | figure | limit | tt (schematic) | bench, run | run time |
|---|---|---|---|---|---|
| lock_period, 40 mVpp / 1 Vpp | period_err_pct | <= 0.1 % | 0.00852 / 0.00893 % | lock, sim | 260 / 333 s |
| lock_phase, 40 mVpp / 1 Vpp | phase_drift_ui | < 0.05 UI | 0.00230 / 0.00244 UI | lock, sim | (same runs) |
| ddj (and ddj_stretch), 40 mVpp | ddj_rms_ps | <= 5 (3) ps rms | 1.19 ps rms | lock, sim | (same run) |
| freerun | fosc_mhz | 4879.5-4919.5 MHz | 4897.5 MHz (code 62, step 15.3 MHz) | freerun, sim | 151 s |
| detune_period, -40 / +40 MHz | period_err_pct | <= 0.1 % | 0.00054 / 0.00636 % | detune, sim | 267 s |
| detune_phase, -40 / +40 MHz | phase_drift_ui | < 0.05 UI | 0.00192 / 0.00267 UI | detune, sim | (same runs) |
| power, 40 mVpp, locked | total_mw | <= 110 mW | 45.4 mW | power, sim | 265 s |
| model_match, cid, cal_code, cal_time, templock_stretch | | | not built (phase model, calibration logic) | | |

CORNER_TABLE

The code range against the corners, the principal risk of the plan: free-running
frequency at codes 0 and 127, injection off (bench `fcover`, `signoff sim ... fcover
--corner C --samples 0`, 2026-12-21, schematic, about 55 s each):

| corner | f at code 0 | f at code 127 | covers 4899.5 MHz |
|---|---|---|---|
| tt | 3998.1 MHz | 5925.8 MHz | yes (code 62) |
| ss_cold | 3344.5 MHz | 4977.7 MHz | yes, near the top |
| ss_hot | 3347.7 MHz | 4701.6 MHz | **no**: 198 MHz short at the top code |
| ff_cold | 4782.4 MHz | 7467.6 MHz | yes, near the bottom |

At a fixed code the four corners spread 1.43:1 (code 0) to 1.59:1 (code 127), against
1.48:1 that the code range spans at tt: the range must grow, and the spread shrink, before
the freerun row can hold at every corner (signoff/pending).

## Set-up and use

Two commands, from a fresh clone on a machine of this project's kind (the kit IHP SG13G2
under `$PDK_ROOT`, ngspice, xschem and `signoff` installed):

    make demo      # the main job: the whole chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp
    bash .ci/run   # the tests: installs what they use, then `make test`

`make test` netlists the xschem leaves, rebuilds the test patterns and runs
`signoff run signoff/tanlock.toml` (every bench at every corner and mismatch sample), then
prints `signoff/pending`.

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
| `benches/` | ngspice decks: `lock`, `freerun`, `detune`, `power` (rows of the specification), `fcover` (code range), block benches `inbuf`, `dacout`, `div32`, `settle`; `include/` holds the whole-chain fixture and the trim search; `lockfig.tcl` computes the lock figures |
| `scripts/patterns.tcl` | writes the PRBS7 and CID patterns into `tests/cases/` |
| `signoff/` | `tanlock.toml` (cells, benches), the locked `tanlock.limits.toml`, `pending` |
| `docs/review.md` | each design-review finding and what covers it |
| `docs/failures.md` | each design failure: what, cause, fix |
