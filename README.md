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

RESULTS_TABLE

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
