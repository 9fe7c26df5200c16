Tanlock design review: findings and what covers them
====================================================

One row per finding of the Tanlock design review (review of the plan, R1-R10; review of
the first landed chain, R11-R18; second review, cases 1-2; review of the drawn core, R19-R23, with
R21 on ``signoff/pending``; then INJEN's edge and the wait after power-up). Severity: *high* breaks a
binding row, *medium* breaks a budget or a review bound with a binding row at risk, *low*
costs margin or time only. "Result" names the run that gave it; sign-off runs 4 and 5 are
clean-clone ``.ci/run`` runs of commits 56393ad and 03a8135 (schematic core), runs 9 and 10 of
commits 38e5d65 and 07704c4 (drawn T-F/F and EX-OR in every macro run; README, Results), run 13 of
commit 517225c (the common-centroid core, AC-coupled clock pins), run 14 of commit c32bd16 (the
model's block runs inside the sign-off), run 16 of commit bc954dc (VBX, bench injstep). Rows
of earlier findings keep the runs that gave their results. A finding whose bench is not built is on
``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 14 22 7 24 18 15

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R1 locking range forgot the transition density
     - PRBS7 half-range 40.3 MHz puts the +-40 MHz row at sin theta = 0.99; slow settling,
       cycle slips in runs
     - high
     - PRBS7 half-range >= 80 MHz at the clock; injection tail a DAC output (TINJ)
     - bench ``detune`` (+-40 MHz, every corner); block bench ``lockrange``; ``startphase``
     - detune: locked at -40 and +40 MHz at all five corners, worst period 0.0122 % and phase 0.0033 UI (sign-off run 4; README). The model's start-phase sweep (make model_startphase, every corner, -40 / 0 / +40 MHz, 8 starts over 2 UI): all lock, one state modulo 1 UI (spread <= 0.0001 UI; 2026-12-22). ``make startphase`` (signoff/blocks.toml, tt, 40 mVpp, data start 0 to 1.75 UI in 8 steps, 2026-12-22): all 8 locked, period error <= 0.0139 %, drift <= 0.0023 UI, DDJ 1.319 ps, locked phase 0.1393-0.1396 UI modulo 1 UI (both lock states met: 1.139 UI from starts 0 and 1.25-1.75, 0.140 from 0.25-1.0). ``make lockrange`` (2026-12-22): PRBS7 half-range 107.5 MHz (ss_hot) to 158.1 MHz (ff_cold), >= 80 MHz at every corner
   * - R2 tail tuning at fixed loads breaks swing and saturation budgets
     - swing 1.9:1 over code and corner; hold pair's base-collector bias past 0.3 V
     - high
     - the DAC steers a fixed 1 mA per latch between read and hold tails (cells/tff.sch):
       swing the same at every code
     - bench ``soa`` (codes 0 and 127, every corner); ``dacout``
     - ``soa`` (2026-12-22, DAC before the share change): base-collector bias at most 0.283 V, met; static swing 236.7-296.3 mV, over 280 mV on the latch carrying the injection tail at tt, ss_cold, ss_hot: pending ``tff_swing``
   * - R3 fixed injection current against code-following tails
     - injection 8-15 % of a tail over corners; near the logic-divider threshold at ff_cold
     - medium
     - TINJ from the DAC, a fixed fraction of the fixed latch total
     - ``dacout`` prints TINJ; ``lockrange`` the threshold
     - ``dacout`` (five corners, before the share change): TINJ 0.0996-0.1060 mA, 10.0 % of the latch total at every corner; the logic-divider threshold is not measured (``lockrange`` gives range and centre only): pending ``R3_threshold``
   * - R4 calibration and data states differ in mean injection
     - EX-OR idle puts all of I_inj on one side; the locked centre moves tens of MHz
     - medium
     - injection pair driven as a clock (master read tail on a pulse, slave read tail
       idle); bound replaced by R18's budget
     - block bench ``lockrange`` (the centre from the PRBS7 lock edges); bench ``model_params`` reads the static shift
     - static shift -0.07 to -0.41 MHz (bench ``model_params``'s block runs, five corners, 2026-12-22);
       ``make lockrange`` (schematic, ideal tails, 2026-12-22): the PRBS7 range's centre against
       f_fr(INJEN = 0) -5.6 / -8.4 / -5.6 / 0.0 / -2.8 MHz (tt / ss_cold / ss_hot / ff_cold /
       ff_hot), edges to 2.8 MHz; R18's budget holds it
   * - R5 the phase model had no latency and no lock branch
     - model_err compares absolute phase; two lock states 1 UI apart
     - high
     - per-corner latency from block runs; phase modulo 1 UI
     - bench ``model_params`` (make model_params: EX-OR latency, front end from the pins, lock phase modulo pi of the clock, i.e. 1 UI); bench ``detune`` (model_err_ui)
     - EX-OR latency 7.6-11.8 ps over five corners, model within 0.013 rad of the transistor
       block's locked phase at +-30 and +90 MHz (2026-12-22); the front end's latency from
       the data pins (input buffer, delay cell, EX-OR; ``make model_params``, deck front)
       30.1-45.5 ps; bench ``detune`` compares the model with transistors modulo 1 UI
       (benches/detunefig.tcl): 0.0128-0.0327 UI at five corners and +-40 MHz, row
       model_match met (sign-off run 6; tests/model_params_test.tcl: the modulo and its sign
       on synthetic runs)
   * - R6 levels between blocks did not fit
     - follower output on an upper level forward-biases the lower pair
     - high
     - L0 / L1 port levels; two-level gates take L0 upper, L1 lower
     - ``soa`` prints every two-level tail at ss_cold
     - ``soa``: least two-level tail 0.513 V at ss_cold (divider stage 1), met
   * - R7 the trim search could draw new mismatch at each step
     - a new draw per pass breaks +-20 MHz
     - high
     - each pass by ``alterparam`` and ``reset`` (the sign-off keeps the sample); probe
       v(xdut.vbn) checked every pass
     - benches/include/trim.spice; ``lock``, ``freerun``, ``detune``, ``power``
     - sign-off run 4: every run at five corners and ten samples printed its figures, so no
       pass moved the probe by 1 uV
   * - R8 the simulation budget did not close
     - 79 whole-macro runs at 8 min each
     - medium
     - runs shared between rows; budget in core-minutes (R15)
     - README, CI time
     - see R15
   * - R9 a linear 7-bit DAC left no room between counting and step
     - step 22 MHz at the fast corner against 12.8 MHz needed to count
     - medium
     - count both CKDIV edges; neighbour comparison; step bound 7-26 MHz (R12)
     - ``freerun`` prints step_mhz; row ``freerun_step``; model cal_err_lsb
     - ``freerun``: step 18.3-24.1 MHz at four corners, 28.3 MHz at ff_cold (over 26: pending), 22.5-25.4 MHz over the ten samples (sign-off run 4); bench ``model``: cal_err_lsb 0 at five corners (sign-off run 5). Three recorded attempts on the DAC law (doc/failures.md): no straight line fits R12 at ff_cold and R11's span together; a two-segment law met both at five corners but broke R14's tff_fr_code127 at ss_hot; not landed
   * - R10 the DAC output stack did not fit in 0.25 V
     - a plain source moves 7-19 % from 0.25 to 0.8 V
     - medium
     - regulated cascode on every output (cells/dac.sch)
     - bench ``dacout`` at every corner
     - ``dacout``: worst 1.50 % (ff_hot) against 2 % (2026-12-22, before the share change; not rerun after it)
   * - R11 the DAC range misses ff_hot and mismatch at ss_hot
     - f(code 0) = 4893 MHz at fast, hot, 2.375 V; 4742 MHz at code 124 in one ss_hot sample
     - high
     - fifth corner ``ff_hot``; span and centre for +-3 sigma; sigma cut where cheap
     - rows ``fcover_code0``, ``fcover_code127`` (every corner); ``freerun`` at five
       corners; make target ``freerun-mc-corners``
     - ``fcover`` rows at five corners: README (sign-off run 4, schematic core: code 0 misses 4488 MHz at ff_cold, 4516 MHz, and ff_hot, 4664 MHz); the extracted T-F/F alone keeps 522 MHz below and 295 MHz above the target at codes 0 and 127 (signoff/tff.toml); sigma 2.8 % / 1.45 % at codes 0 / 127 (10 samples, tt), not cut yet: pending ``sigma_cut``; ``make freerun_mc`` (5 samples each, 2026-12-22, commit 370783e): ss_hot 4891.6-4908.1 MHz at codes 95-108, ff_hot 4889.5-4910.2 MHz at codes 9-16, all within the freerun row
   * - R12 widening the span breaks the step, and the bound was the wrong one
     - 22.2 MHz step at ff_cold
     - medium
     - step 7-26 MHz at the code reached
     - row ``freerun_step``
     - row ``freerun_step``: 18.3-24.1 MHz at four corners, 22.5-25.4 MHz in mismatch; 28.3 MHz at ff_cold (sign-off run 4): pending
   * - R13 the latch total follows its bias copy over corners
     - 0.90-1.19 mA per latch; swing 205-300 mV
     - medium
     - a latch total that tracks the load resistor, injection tail counted
     - ``soa`` and ``dacout`` (totals, static swing)
     - latch total 0.996-1.061 mA after the copy cascode (``dacout``); swing over 280 mV with the injection tail: pending ``dac_gain``, ``tff_swing``
   * - R14 extraction will move the top end past the DAC
     - 3 % lower f leaves 4.8995 GHz above code 127 at ss_hot
     - high
     - extracted T-F/F measured alone first; wiring taken out of the timing capacitors
     - signoff/tff.toml rows (f at codes 0, 64, 127, extracted); ``fcover`` on the drawn core
     - first extraction 4.3-5.3 % slow (tt, ss_hot); MIMs now 10.4 um; signoff/tff.toml SIGNOFF PASS at five corners (sign-off runs 4 and 10); on the drawn core in the macro (sign-off run 10) f at code 127 is 5154.3 MHz at ss_hot (row >= 5113) and f at code 0 at most 4415.7 MHz (ff_hot; row <= 4488): both fcover rows met at five corners
   * - R15 CI will outgrow its time
     - 301 core-minutes at four corners
     - medium
     - trim passes: trapezoidal 2 ps (reads as gear 1 ps), stop at 5.5 ns, no code
       simulated twice (benches/include/trim.spice; doc/failures.md for the proposal that
       failed); then (R23) the secant search with two coarse first readings, the freerun
       rows read from bench lock, and the lock transient by the trapezoidal method at 3 ps
     - README (each bench's core time, ``.ci/run``'s core-minutes)
     - trim readings within 0.32 MHz of gear 1 ps (README); ``.ci/run`` took 202 core-minutes (sign-off run 4) and 210 (run 5) on the schematic core; on the drawn core 144.0 (gear 2 ps), 137.4 (sign-off run 9, trapezoidal 3 ps) and 142.8 (run 10, coarse first readings); 107.3 in run 11 and 98.5 in run 12 (commits 464a951, cef130e: the same decks, the machine faster): within 200 in all, within R23's 130 in the last two
   * - R16 no unique operating point at ff_cold
     - gmin and source stepping fail at some codes; every ff_cold item void
     - high
     - VG is the replica's own diode (IREF through a replica cascode), no longer an OTA output; replica and
       injection copy back to 88 fingers of 1.5u, steered fingers 1.915u (cells/dac.sch)
     - every ff_cold and ff_hot item of ``lock``, ``detune``, ``freerun``
     - with the 69-finger replica ff_cold failed at most codes (sign-off run 3); with 88 fingers every ff_cold run has its figures (sign-off run 4), but each trim pass solves only by source stepping: pending ``R16_margin``
   * - R17 loops and start-up were never shown
     - no phase margin figure; benches start the T-F/F with a 0.5 mA kick
     - high
     - rows ``loop_stability`` and ``startup``
     - benches ``stability`` and ``startup`` (every corner, codes 0 and 127)
     - loop_stability: least 64.0 deg (ss_cold, code 127) over five corners and both codes; startup: 0.43-8.10 ns (sign-off run 4); the planted fault (compensation MIMs at a tenth) is caught, 30.8 deg
   * - R18 the injection pair's mirror image does not centre the locking range
     - centre shift 4-42 MHz worked from first-cut figures
     - medium
     - budget: PRBS7 half-range >= 2 x (40 MHz + shift); the model carries the shift
     - ``centre``, ``lockrange`` (every corner)
     - ``make lockrange`` (front end driving the T-F/F with ideal tails, PRBS7 at 40 mVpp, lock
       edges by bisection to 2.8 MHz, schematic, 2026-12-22): half-range 141.3 / 138.4 / 107.5 /
       158.1 / 138.4 MHz, centre -5.6 / -8.4 / -5.6 / 0.0 / -2.8 MHz (tt / ss_cold / ss_hot /
       ff_cold / ff_hot); budget half-range - 2 (40 + abs(centre)) = 50.0 / 41.6 / 16.3 / 78.1 /
       52.8 MHz, met, least at ss_hot. The phase model's own edges (make model_lockedges):
       upper edges within 0-6 MHz of these, lower ones 20-37 MHz further out, centre -14 to
       -30 MHz: pending ``model_lockedge``; the threshold: pending ``R3_threshold``
   * - R19 the binding rows never saw the drawn core
     - every macro row simulated the schematic T-F/F and EX-OR; Magic's extraction (each gate
       finger a device) cost a lock run 5.7 against 3.6 core-minutes
     - high
     - layout/extract.tcl: the sign-off's own extraction with each MOS device's parallel
       fingers merged into one instance (areas summed on each finger's own nodes), every
       npn13G2 kept; the cells' ``extracted`` netlist in signoff/tanlock.toml, so every macro
       run simulates the drawn tff and xor; the freerun rows read the 40 mVpp lock run
     - every macro row in ``.ci/run``; tests/extract_test.tcl (``make unit``); lock at tt and
       ss_hot beside Magic's own extraction (README)
     - tff 30 MOS fingers to 5 instances, xor 124 to 13 (19 tests passed); lock at 40 mVpp
       (``signoff sim``, 2026-12-23), merged / Magic's: tt code 60 both, f_fr 4892.1 / 4892.5
       MHz, DDJ 1.345 / 1.341 ps, 199 / 376 core-seconds; ss_hot code 112 both, 4902.8 / 4902.6
       MHz, DDJ 1.368 / 1.382 ps, 254 / 348 core-seconds; sign-off run 10 on the drawn core:
       every binding transistor row met at five corners and in mismatch (DDJ 0.999-1.323 ps,
       1.185-4.833 ps in mismatch; startup 9.21 ns at ff_hot, code 127), SIGNOFF OPEN on
       the project row freerun_step alone (27.37 MHz at ff_cold)
   * - R20 the pairs were not common-centroid
     - the T-F/F's read pair 20 um apart along its row; the EX-OR's quad gave each pair two
       centroids
     - medium
     - every device of the T-F/F's read, hold and injection pairs and of its four followers,
       and of the EX-OR's quad and lower pair, is two npn13G2 units (repeated instances);
       both layouts redrawn with every pair on one centroid (unit positions below); the
       timing MIMs 9.9 um a side (were 10.4) for the added junction and wiring capacitance
     - ``signoff run signoff/tff.toml`` and ``signoff/xor.toml`` (DRC, LVS, pex, the leaves'
       rows); tff_fr and xor_pulse at the crossing corners (``make crossings``); fcover's
       code range and every macro row in ``.ci/run``
     - DRC clean, LVS matched, the planted layout faults caught (2026-12-23, build/work
       tffcc-signoff, xorcc-signoff5, tffcc-faults, xorcc-faults2); timing-node wiring
       24.07 / 24.12 fF (MP / MN), 23.84 / 24.14 fF (SP / SN), 14.21 / 13.81 fF (XP / XN);
       tff_fr at tt 3450.2 / 4887.9 / 6597.4 MHz (codes 0 / 64 / 127), every corner and
       crossing corner met; xor_pulse 42.14-45.10 ps, asymmetry <= 1.19 ps at every corner
       and crossing corner (2026-12-23); bench lock at the five corners on this core: codes 65 / 94 /
       108 / 28 / 32, DDJ 0.93-1.83 ps (``signoff sim``); sign-off run 13 (clean-clone
       ``.ci/run`` of commit 517225c): tff and xor SIGNOFF PASS, every binding macro row met,
       fcover f(0) <= 4179.7 / f(127) >= 5310.8 MHz, SIGNOFF OPEN on freerun_step alone
       (28.6 MHz at ff_cold), 130.8 core-minutes
   * - R21 the model read committed parameters
     - benches model and detune read model/params, made outside CI
     - high
     - bench model makes its block runs at the run's corner on the sign-off's netlists
       (benches/model_params.tcl; at tt also at 0 and 85 C for the stretch); bench detune's
       post script makes them at its run's code on the run folder's netlists; the T-F/F
       copies run on the DAC's own currents (a DC sweep of the DAC), so a DAC slip reaches
       the model; model/params stays as the datasheet's record
     - benches model and detune (every corner); planted fault dac_msb_swap_slip (the DAC's two
       top bits' unit arrays exchanged) on row cal_code; tests/model_params_test.tcl
     - sign-off run 14: cal_code 0 LSB at five corners, cid 0.0066-0.0622 UI, model_match
       0.0146-0.0267 UI; the fault caught by cal_code (62 LSB at tt, 34 at ss_cold); stretch
       35.0 MHz (35.9 from the full 0-85 C sweep, make templock_full)
   * - R22 DDJ under mismatch was the clock's duty error
     - bench lock at ss_hot, 40 mVpp, seed 1001, drawn core of commit a178707: DDJ 1.91-9.92
       ps, 6 of 10 samples over 5 ps; duty error -6.76 to +9.79 ps (5.5 ps rms)
     - high
     - the clock pins AC-coupled (cells/ckac.sch: 400 fF in series, 5 kohm to the mean of
       the followers' outputs): no static offset of the T-F/F reaches the crossings, and no
       loop is added; the followers split as well (R20). Sources found with mismatch kept in
       one group at a time (same seeds): the T-F/F's pairs 3.80 ps rms, its followers 3.39,
       its loads and MIMs 0.59, every other leaf 0.02 (doc/failures.md)
     - lockfig's ``duty_err_ps`` beside ``ddj_rms_ps`` (tests/lockfig_test.tcl); ``make
       lock_mc`` (tt and ss_hot, 10 samples of seed 1001 each); rows ddj, ddj_mc in ``.ci/run``
     - ``make lock_mc`` (2026-12-23, common-centroid core, AC-coupled pins): tt DDJ 1.245-2.135
       ps, duty error -0.103 to +0.211 ps; ss_hot DDJ 1.830-2.555 ps, duty error -0.082 to
       +0.222 ps: every sample within 3.5 ps; the same ten ss_hot seeds on the core of commit
       a178707 with only the pins AC-coupled: DDJ 1.32-1.82 ps (6 of 10 over 5 ps without);
       ``make lockrange-ss_hot``: half-range 137.0 MHz, R18's budget 31.7 MHz; sign-off run 13:
       ddj 0.93-1.83 ps at five corners, 1.28-2.30 ps over CI's ten samples at tt (duty error
       within 0.33 ps)
   * - R23 the changed plan's extraction route and ledger did not close
     - Magic's ``ext2spice merge`` leaves the npn13G2 emitters open and merges npn13G2
       units; the ledger counted 195-205 core-minutes against 200 without a cut
     - high
     - merge MOS fingers only, from ``signoff extract`` (layout/extract.tcl, R19); every
       leaf a command bench simulates listed in its ``cell`` (model_params: tff, xor, bias,
       inbuf, delay; benches/model_params.tcl refuses a leaf that the sign-off did not
       give); the trim search cut to secant steps inside a bracket, then the pair
       (benches/include/trim.spice); bench lock checks CKDIV (project rows ``ckdiv``,
       ``ckdiv_mc``)
     - ``make trimcheck`` (the secant search beside the binary one, five corners, 10
       samples at tt); tests/trim_test.tcl and tests/model_params_test.tcl (``make unit``);
       ``.ci/run``'s core-minutes (README)
     - make trimcheck (2026-12-23, drawn core): the binary search's code at all 15 runs, 65
       simulated passes (30 coarse) against 105; trim_test 49 passed, 2 listed misses at a
       tie; ``.ci/run`` 142.8 core-minutes (sign-off run 10), 107.3 and 98.5 (runs 11 and 12, the same decks)
   * - Crossing corners (specification, Conditions): not run before
     - fast MOS with wcs res and cap: base-collector forward bias 0.335 V (EX-OR QA3,
       x_ff_wcs_cold) against 0.3 V, T-F/F static swing 287.6-317.6 mV against 220-280 mV;
       soa at x_ff_wcs_hot code 0 void (timestep too small at 1.607 ns in its static-swing
       transient)
     - medium
     - not fixed: no bias current tracks rppd (the latch total is 1.0622 mA at x_ff_wcs_cold
       and at ff_cold), so every CML swing scales with the resistor corner; the fix is R13's
       latch total that tracks the load resistor (pending ``dac_gain``); soa's static-swing
       transient at a 1 ps maximum step now (the void run solves)
     - ``make crossings`` (signoff/crossings.toml, crossings_tff.toml, crossings_xor.toml):
       fcover, soa, dacout, dacop, stability, tff_fr, xor_pulse at x_ss_bcs_cold/hot,
       x_ff_wcs_cold/hot; dacout, dacop, stability at x_sf, x_fs
     - 2026-12-22, 34 runs, 19 core-minutes: fcover met (f(0) <= 4426.9, f(127) >= 6112.0
       MHz), tff_fr, xor_pulse met, dacout R10 0.45-1.52 %, stability >= 64.4 deg, dacop
       solves at every code; soa misses as in the failing case, plus the known soa_vce
       (1.829-1.844 V) and soa_lv (1.3375 V): pending ``crossings``
   * - Second review, case 1: calibration waits 104 ns per code
     - a block that settles slower than 100 ns misleads the search
     - low
     - none needed: no regulated loads; only the DAC loops and the oscillator settle; rtl/cal.sv
       waits 16 REFCLK cycles (104.5 ns) after each code step
     - block bench ``settle`` (tt, ss_hot)
     - within 2 MHz 23-32 ns after a code step, within 0.006 MHz after 100 ns (signoff sim
       settle, 2026-12-21, first-cut DAC span; not rerun since)
   * - Second review, case 2: the Adler equation mixes clock and bit phase
     - sin(phi) with phi the clock phase halves the CID drift
     - high
     - rule in doc/model.md: sin(2 phi), UI = phi / pi, drift check with s = 0;
       model/tanlock_model.sv uses sin(2 phi - psi) with phi the clock phase
     - tests/model_test.tcl (``make unit``): locks 1010 data at half the bit rate, then the
       drift over 31 bits with s = 0; row ``cid`` (bench ``model``)
     - model_test: locked at 4899.511 MHz against 4899.5 (with sin(phi) instead 4917.7 MHz,
       which fails, 2026-12-22); drift -0.1265 UI against -31 x 20 / 4899.5 = -0.1266 UI;
       cid 0.016-0.068 UI at five corners (sign-off run 5)
   * - INJEN edge moved VBN
     - INJEN at data start: VBN -25 mV, 0.42 %, 0.74 UI (tt)
     - high
     - EX-OR tails on their own line, VBX
     - rows ``injstep_*``; ``make injstep``
     - locked, five corners: <= 0.0104 %, <= 0.0012 UI (make injstep; tt run 16)
   * - en before the DAC settles
     - en at power-up: tails short for microseconds, bit 6 can clear
     - high
     - datasheet: en >= 10 us after supplies, IREF
     - bench ``powerup``, five corners
     - tails within 0.1 % after 1.63-3.07 us (2026-12-24)

Unit positions of the common-centroid pairs (R20)
-------------------------------------------------

Emitter centres in um of each unit as the layout scripts place and name it (read from the
Magic cell each script saves, 2026-12-23); LVS merges parallel units, so it passes any
placement and does not check these.

T-F/F (layout/tff.tcl): one row of 16 slots a latch, x = (k - 8.5) x 5.8, the master at y = +5.2
and the slave its mirror at y = -5.2; a shorted dummy at each row end and at each cascode-row
end. The cascodes and QB stay single.

.. list-table::
   :header-rows: 1

   * - Pair
     - Unit A
     - Unit B
     - Centroid
   * - QM1 / QM2 (master read)
     - (-8.7, 5.2) / (-2.9, 5.2)
     - (8.7, 5.2) / (2.9, 5.2)
     - (0, 5.2) both
   * - QM3 / QM4 (master hold)
     - (-14.5, 5.2) / (-20.3, 5.2)
     - (14.5, 5.2) / (20.3, 5.2)
     - (0, 5.2) both
   * - QS1-QS4 (slave)
     - as QM1-QM4, y = -5.2
     - as QM1-QM4, y = -5.2
     - (0, -5.2)
   * - QF4 / QF3 (CDN / CDP followers)
     - (-43.5, 5.2) / (-37.7, 5.2)
     - (-26.1, 5.2) / (-31.9, 5.2)
     - (-34.8, 5.2) both
   * - QF2 / QF1 (CKN / CKP followers)
     - as QF4 / QF3, y = -5.2
     - as QF4 / QF3, y = -5.2
     - (-34.8, -5.2) both
   * - QI1 / QI2 (injection, a cross-quad over both rows)
     - (26.1, 5.2) / (31.9, 5.2)
     - (31.9, -5.2) / (26.1, -5.2)
     - (29.0, 0) both

EX-OR (layout/xor.tcl): the quad in two rows of four, the second the first reversed (rows
D QA1A QA2A QA4A QA3A D and D QA3B QA4B QA2B QA1B D), the lower pair a cross-quad in two rows
of two with a dummy at each end.

.. list-table::
   :header-rows: 1

   * - Device
     - Unit A
     - Unit B
     - Centroid
   * - QA1
     - (-8.7, 0.0)
     - (8.7, -17.8)
     - (0, -8.9)
   * - QA2
     - (-2.9, 0.0)
     - (2.9, -17.8)
     - (0, -8.9)
   * - QA3
     - (8.7, 0.0)
     - (-8.7, -17.8)
     - (0, -8.9)
   * - QA4
     - (2.9, 0.0)
     - (-2.9, -17.8)
     - (0, -8.9)
   * - QB1
     - (2.9, -28.2)
     - (-2.9, -41.4)
     - (0, -34.8)
   * - QB2
     - (-2.9, -28.2)
     - (2.9, -41.4)
     - (0, -34.8)
