# Design review findings and what covers them

Each finding of the design review of the plan (Tanlock design review of the plan, R1-R10)
and of the second review (issue 4, cases 1-2), with the bench, run or test that covers it
and its result so far, or the part that will. "Block run" means a deck in a run folder
under build/work/, not committed; benches are in `benches/` and run under `signoff`.

| finding | covered by | result so far |
|---|---|---|
| R1 locking range forgot the transition density | bench `detune` (+-40 MHz at the clock, 40 mVpp, every corner); block benches `lockrange` (PRBS7 half-range and logic-divider threshold at every corner) and `startphase` are not built yet | tt: see README results (detune rows). A block run (T-F/F with an ideal EX-OR, tt) stayed locked at +-120 MHz. `lockrange`, `startphase`: pending |
| R2 tail tuning at fixed loads breaks swing and saturation | design choice in cells/tff.sch: the DAC steers a fixed 1 mA per latch between read and hold tails, so the static swing is the same at every code; bench `dacout` prints the latch total at codes 0 and 127; bench `soa` not built yet | `dacout` (first-cut span 0.120 mA, helper run of 2026-12-21): latch total equal at codes 0 and 127 at all four corners; but 0.90-1.19 mA over corners (DAC gain, open, signoff/pending dac_gain). `soa`: pending |
| R3 fixed injection current against code-following tails | TINJ is a DAC output from a device matched to the latch tails; the latch total is fixed, so I_inj is a fixed fraction of it; `dacout` prints tinj_over_tail_c64; the logic-divider threshold waits for `lockrange` | `dacout` (first-cut span): 0.164 at every corner (TINJ over the master read tail at code 64); not rerun on the 0.144 mA span. Threshold: pending |
| R4 calibration and data states differ in mean injection | cells/tff.sch: injection pair driven as a clock, collector into the master read tail (pulse) or the slave read tail (idle); bench `centre` not built yet | `centre`: pending |
| R5 the phase model had no latency and no lock branch | the phase model (not built yet; its rules in docs/model.md) | pending |
| R6 levels between blocks did not fit | every port has a level (spice/tanlock.spice, cell text blocks); `benches/inbuf.sp` prints out_high_v/out_low_v (L1); `soa` (two-level tail voltages at ss_cold) not built yet | inbuf at L1 at all four corners (block bench, helper run). `soa`: pending |
| R7 the trim search could draw new mismatch at each step | benches/include/trim.spice: each pass sets the code bits with `alterparam` and `reset` (after an `alter` with no `reset`, the operating point failed at ff_cold: docs/failures.md); the sign-off keeps a run's mismatch sample across `reset`, and each pass prints v(xdut.vbn), a mismatch-sensitive value: a bench prints no figure if it moved by more than 1 uV (the post script finds no lock_par.txt, the freerun deck prints nothing) | in sign-off run 2 every run whose passes all solved kept the probe to 1 uV (they wrote lock_par.txt or printed fosc_mhz); the ff_cold runs whose passes failed are void and pending, so their probe was not judged |
| R8 the simulation budget did not close | README results table gives each bench's run time; `.ci/run` time | see README |
| R9 the 7-bit DAC left no room between counting and step | bench `freerun` prints step_mhz at the code reached (7-20 MHz wanted); the model's cal_err_lsb (not built) | tt: see README |
| R10 the DAC output stack did not fit in 0.25 V | bench `dacout` at every corner: output current at 0.25 V against 0.8 V | worst 1.52 % (ss_hot) against 2 % on the first-cut span (helper run, four corners); not rerun on the 0.144 mA span; regulated cascode outputs (cells/dac.sch) |
| Case 1 (second review): calibration waits 104 ns per code, but no block must settle in that time | block bench `settle` (bias, dac and tff, injection off; from the operating point at code 64, a step to 96 and one to 32 at 10 ns; 272 ns each, 1 ps step); the T-F/F has no regulated loads, so only the DAC's output loops and the oscillator settle | 100 ns after the step the frequency is within 0.006 MHz of its final value, and within 2 MHz after 23.0 / 23.6 ns (tt) and 28.7 / 31.6 ns (ss_hot), against 2 MHz and 100 ns (signoff sim settle, tt and ss_hot, 2026-12-21, DAC of the first cut: span 0.120 mA). Holds: no change needed |
| Case 2 (second review): the Adler equation mixes clock and bit phase | rule in docs/model.md: sin(2 phi) with phi the clock phase (UI = phi/pi); check of the drift with s = 0 | the model is not built: pending |
