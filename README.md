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

Transistor-level figures on the schematic netlists (no layout is drawn yet), each run with
the code that its trim search reached. **Sign-off run 2** is `signoff run
signoff/tanlock.toml` on the design of commit 7dd5454 (2026-12-21, 36 min on 8 cores).

| row of the specification (bench) | limit | tt | ss_cold | ss_hot | ff_cold | mismatch, 10 samples at tt |
|---|---|---|---|---|---|---|
| code reached (trim search in each bench) | | 51 | 101 | 122 | 5 | 45-57 (the 8 lock samples read) |
| freerun: fosc_mhz (freerun) | 4879.5-4919.5 MHz | 4892.0 | 4903.2 | 4903.4 | no value (1) | 4890.1-4905.2 |
| step to the next code, R9 7-20 MHz (freerun) | | 18.3 | 16.0 | 12.6 | 22.2 (1) | 17.9-19.2 |
| lock_period, 40 mVpp / 1 Vpp (lock) | <= 0.1 % | 0.0130 / 0.0125 | 0.0049 / 0.0051 | 0.0072 / 0.0066 | no value (1) / 0.0008 | <= 0.0153 |
| lock_phase, 40 mVpp / 1 Vpp (lock) | < 0.05 UI | 0.0008 / 0.0011 | 0.0019 / 0.0019 | 0.0017 / 0.0014 | no value (1) / 0.0019 | <= 0.0041 |
| ddj, 40 mVpp, stretch 3 (lock) | <= 5 ps rms | 1.32 | 1.19 | 1.37 | no value (1) | 1.31-2.43 |
| detune_period, -40 / +40 MHz (detune) | <= 0.1 % | 0.0007 / 0.0090 | 0.0026 / 0.0029 | 0.0023 / 0.0013 | no value (1) | |
| detune_phase, -40 / +40 MHz (detune) | < 0.05 UI | 0.0021 / 0.0018 | 0.0017 / 0.0015 | 0.0028 / 0.0009 | no value (1) | |
| power, tt only (power) | <= 110 mW | 45.3 mW | | | | |
| model_match, cid, cal_code, cal_time, templock_stretch | | not built: phase model and calibration logic | | | | |

(1) At ff_cold the whole chain's operating point fails at some trim codes (gmin and source
stepping do not converge; docs/failures.md), and ngspice's error voids the run; the 1 Vpp
lock run converged at every pass. Pending.

Run times in sign-off run 2 (one thread each, 8 runs at once): a lock, power or detune run
5-8 min (trim search of 9 passes, then 45 ns of PRBS7), a freerun run 3-4 min; at tt alone
on a quiet machine, `signoff sim` took 260-333 s for a lock run and 151 s for freerun
(with the trim passes at 2 ps, before they moved to 1 ps).

The code range against the corners, the principal risk of the plan: free-running
frequency at codes 0 and 127, injection off (bench `fcover`, `signoff sim
signoff/tanlock.toml fcover --corner C --samples 0`, 2026-12-21, schematic; no row reads it):

| corner | f at code 0 | f at code 127 | 4899.5 MHz inside? |
|---|---|---|---|
| tt | 4005.8 MHz | 6343.2 MHz | yes (code 51) |
| ss_cold | 3350.1 MHz | 5326.1 MHz | yes (code 101) |
| ss_hot | 3352.8 MHz | 4966.4 MHz | yes, 67 MHz below the top (code 122) |
| ff_cold | 4791.8 MHz | 8104.4 MHz | yes, 108 MHz above the bottom (code 5) |

At a fixed code the four corners spread 1.43:1 (code 0) to 1.63:1 (code 127). The first
cut, with a span of 0.120 mA, missed ss_hot by 198 MHz at code 127 (fcover, same day); the
span is now 0.144 mA (read share 0.55-0.69), which covers all four corners but leaves the
codes reached at 5 and 122, outside the planned 8-119, and the step at ff_cold at 22 MHz:
the spread itself (R, C and device speed together) must shrink in the corners issue.

Block benches, run by hand on 2026-12-21 (`signoff sim signoff/tanlock.toml settle --corner
C`; plain ngspice in a run folder build/work/BLOCK for `inbuf`, `dacout`, `div32`, whose
include lines count from that folder); no row of the specification reads them:

| bench | what | result |
|---|---|---|
| settle (second review, case 1) | bias, DAC and T-F/F, injection off; code 64 to 96 and 64 to 32 | within 2 MHz of the final frequency after 23.0 / 23.6 ns (tt) and 28.7 / 31.6 ns (ss_hot); 100 ns after the step within 0.006 MHz (first-cut DAC span; about 18 min a corner) |
| dacout (R10) | DAC outputs at 0.25 V against 0.8 V | worst 1.52 % (ss_hot) of 2 %; monotonic at every corner (first-cut span) |
| inbuf | input buffer, 40 mVpp and 1 Vpp | gain 32.2-40.9 dB, -3 dB 9.35-13.7 GHz, 6.1-6.5 mA over the four corners |
| div32 | divider and CML-to-CMOS at 3.5, 4.9, 7 GHz | divides by 32 at every corner; duty 46.5-49.0 %; 1.9-2.4 mA from VCC |

## Set-up and use

Two commands, from a fresh clone on a machine of this project's kind (the kit IHP SG13G2
under `$PDK_ROOT`, ngspice, xschem and `signoff` installed):

    make demo      # the main job: the whole chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp
                   # (two runs in parallel, 5-11 min; prints the lock figures)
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
| `docs/model.md` | the rules that the phase model (not built yet) must follow |
