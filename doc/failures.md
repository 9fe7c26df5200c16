# Design failures

Each failure met while designing Tanlock: what failed, its cause, its fix. Figures name the
run that showed them (block runs in a run folder under build/work/, not committed).

## tff: tail-current tuning at fixed loads barely moves the frequency
- **What:** a T-F/F latch pair with ideal tails, read share 0.6, 250 ohm loads and 150 fF per
  node oscillated at 5.07, 5.18 and 5.14 GHz for total tails of 0.7, 1.0 and 1.4 mA (block run,
  tt).
- **Cause:** in self-oscillation the loop settles where the hold pair's large-signal gain is
  one; the frequency then follows the read-to-hold current ratio and 1/(R C), not the
  absolute current. The plan's f proportional to I holds only with regulated loads.
- **Fix:** the DAC steers a fixed 1 mA per latch between read and hold tails (R2's second
  option); the read share 0.55-0.67 over the code range spanned 3.9-5.8 GHz at tt (first cut;
  then 0.55-0.69 after fcover showed ss_hot uncovered, and 0.519-0.703 now, R11), and the
  static swing 1 mA x 250 ohm is the same at every code.

## tff, xor, delay: operating point not found with the whole chain
- **What:** ngspice's operating point failed (gmin and source stepping, then the transient
  operating point) for delay + xor + tff with the bias cell, with and without `.ic`.
- **Causes:** (1) the first bias cell passed VBH through an rppd filter resistor into gates
  only, and the resistor model converged to a solution with IREF at 70 V; (2) the EX-OR's
  INJEN gating switched one tail fully off, leaving a forcing transistor at zero current, where
  the HBT self-heating model stalls; (3) even then the operating point of the chain needed
  help.
- **Fix:** (1) VBN and VBH are now diodes of their own fed by a pmos mirror from the IREF
  diode; (2) 5 uA keep-alive sinks on both EX-OR tail nodes; (3) `rshunt=1e9` (a 1 Gohm shunt
  on every node, 2.5 nA at most) in every simulation's options.

## Whole chain: operating point lost with `.ic`, and at ff_cold
- **What:** with the whole macro, `.ic` on the T-F/F (on its divider followers, or on two or
  four latch nodes) left the operating point unsolved at 1 Vpp input, though it solved at
  40 mVpp; at ff_cold (-20 C) the operating point failed even without `.ic` (fcover bench,
  signoff sim, ff_cold).
- **Cause:** `.ic` clamps nodes during the operating point, which in this netlist (regulated
  DAC loops, the input buffer hard-switched by 1 Vpp) stops gmin and source stepping from
  converging; in the cold, off-state and keep-alive currents are tiny and the HBT
  self-heating model makes the Jacobian poor (kit notes).
- **Fix:** no `.ic`: the benches start from the balanced operating point and draw 0.5 mA
  from the master latch node MP for 50 ps at t = 0, the same defined imbalance in every run
  (benches/include/chain.spice); `gmin=1e-10` (100 pA/V across each junction) with
  `rshunt=1e9` in the sign-off's simulator options, which solved the operating point of the
  fcover bench at all four corners.
- **Then:** at ff_cold the operating point still failed at some codes (16 after a `reset`;
  32 and 8 after an `alter`) with the whole chain (sign-off runs 1 and 2), though each of
  the input buffer and delay, the EX-OR, or the divider left out solved it: a convergence
  margin of the whole netlist, not one block. `rshunt=1e7` (100 nA/V on every node: 1 % of
  a DAC LSB at its 0.12 V summing nodes, negligible on the mA-level CML) solved codes 5, 8,
  16, 32 and 64 at ff_cold; `abstol`, `vntol`, larger `gmin`, more source steps and a
  transient operating point with picosecond steps did not. But `rshunt=1e7` moved the
  free-running frequency at ss_hot, code 127, from 4966.4 to 4907.8 MHz (fcover): the shunts
  load the DAC's microamp-level amplifier and bias nodes. Rejected; `rshunt=1e9` stays,
  and the ff_cold operating point is open (signoff/pending). A larger gmin (3e-10) solved
  code 16 but lost codes 0, 4, 5, 8, 32, 64 and 127.

## Trim search: a pass's operating point depended on the pass before
- **What:** at ff_cold, trim passes at codes 32 and 8 failed their operating point after the
  pass at code 64 had solved (sign-off run, lock and freerun benches, ff_cold); a fresh deck
  solved code 32 at once.
- **Cause:** after `alter`, ngspice starts the next operating point from the last solution,
  and from there gmin and source stepping did not converge.
- **Fix:** each pass sets its code with `alterparam` and `reset`, so every operating point
  starts from the same guess; the sign-off keeps the mismatch sample across `reset` and the
  trim still checks its mismatch probe at every pass (R7).

## Free-running frequency read low at a 2 ps time step
- **What:** the trim passes ran `tran 2p`; the settle bench showed the mean frequency of the
  T-F/F reading 5.2 MHz lower at a 2 ps maximum step than at 1 ps, and 1.4 MHz lower at 1 ps
  than at 0.5 ps (at 5.4 GHz, tt).
- **Cause:** the phase error of the gear method grows as the square of the step.
- **Fix:** the trim passes and `fcover` run at a 1 ps maximum step (about 1 MHz low at
  4.9 GHz), inside the +-20 MHz of the freerun row by a wide margin.

## delay: 25 ps instead of 0.5 UI, and 346 mV swing
- **What:** first cut of the delay cell gave 26 ps rising and 24 ps falling (B to A at the
  EX-OR), and a 346 mV single-ended swing (chain run, tt).
- **Cause:** 38 fF per node was too little; the l = 1 um tail at 0.76 V drain carries 28 %
  more than the VBN diode at 0.31 V (channel-length modulation).
- **Fix:** 112 fF per node; tail w = 470u for 1 mA at its own drain voltage (the same in the
  EX-OR). The chain then locked with 1.28 ps rms data-dependent jitter at tt with ideal DAC
  currents.

## inbuf (first cuts)
- Three stages of Nx = 2 devices gave 33 dB but only 7.8 GHz at ss. Cause: small devices'
  emitter resistance and collector capacitance. Fix: four stages of Nx = 1 devices.
- At 1 Vpp, stage 1 reached 0.44 V base-collector forward bias. Cause: charging the large tail
  nmos drain capacitance pulled a current spike through the on device. Fix: 250 ohm tail
  resistors and smaller level shifts: 0.29 V at tt; 0.33-0.335 V at ss_cold and ss_hot is
  still open (pending).
- A 6 ps duty error at 40 mVpp. Cause: self-heating after the block bench started from a
  steady level (about 11.6 K/mW a device, 5 ns). Fix: the block bench starts balanced; the
  lock bench's 5 ns of logic 0 leaves about 6 % of it when the window opens.

## dac (first cuts)
- A plain long-channel unit (R10's plan) moved 7-19 % between 0.25 V and 0.8 V at
  l = 4-16 um in this kit (PSP output conductance); a cascode fits 0.25 V only to about 3 %.
  Fix: a regulated cascode on each output (an amplifier holds the summing node at 0.12 V)
  and a replica loop for the unit gate line.
- Open: the DAC's gain follows the drain voltage of its copy of the bias diode, so a latch
  gets 0.90 mA (ss_cold) to 1.19 mA (ff_cold) instead of 1.00 mA (bench dacout, four
  corners). Proposed fix: a cascode that holds that copy's drain at VBN.

## trim search: the mismatch probe read as moved
- **What:** the first trim search reported trim_ok 0 at tt with no mismatch at all.
- **Cause:** the first pass's probe value was kept in an ngspice variable at 6 digits and
  compared with the full-precision vector at 0.1 uV.
- **Fix:** `set numdgt = 10` and a 1 uV threshold (a new mismatch draw moves VBN by mV).

## settle bench: the start-up `.ic` was ignored
- **What:** the first settle runs started from the balanced operating point, with ngspice's
  warning "IC on non-existent node".
- **Cause:** in that bench CDP and CDN are the T-F/F's ports, so top-level nets, and the `.ic`
  named them as inner nets (v(xt.cdp)).
- **Fix:** `.ic v(cdp)=1.70 v(cdn)=1.58`. (The whole-chain benches start with a current pull
  instead: see above.)

## Trim passes: a coarser step or a shorter window reads off the freerun definition
- **What:** design review R15 proposed trim passes at a coarser step with 1 ns of settling
  and 8 cycles, each within 1 MHz of the 1 ps, 16-cycle reading (16 cycles from the first
  rising crossing after 2 ns). Against that reading (whole macro, injection off, `signoff
  sim` of a scratch deck, 2026-12-22): at 1 ps, 1 ns + 8 cycles read +4.6 MHz (ss_cold,
  code 0), +0.3 (ss_cold, 127), +6.5 (ff_cold, 0) and +4.0 MHz (ff_cold, 127); at 2 ps with
  the definition's own window, -0.9, -5.2, -1.6 and -16.1 MHz.
- **Cause:** the T-F/F's frequency is still settling after the start kick: at ff_cold,
  code 0, the 4-cycle mean falls from 4799.7 MHz at 1 ns to 4784.4 MHz at 7 ns (time
  constant about 2 ns), so any shorter or earlier window reads high; and the gear method's
  phase error grows as (f h)^2, 16 MHz at 8.1 GHz and 2 ps.
- **Fix:** the passes keep the definition's window (16 cycles from the first rising crossing
  after 2 ns) and are cut in three other ways (benches/include/trim.spice): the trapezoidal
  method at 2 ps, whose phase error (w h)^2/12 equals gear's at 1 ps, (w h)^2/3, read
  within 0.05 MHz of gear at 1 ps at codes 0, 64 and 127 at ss_cold and ff_cold (README) in
  about half the time; a pass stops at 5.5 ns, since fewer than 17 crossings by then
  already says f < 4857 MHz, below the target, which is all a search decision needs; and a
  code measured once is not simulated again (passes 8 and 9 mostly repeat codes of passes
  1-7).
- **Also tried:** KLU as the sparse solver (17 % faster at tt, the same reading) made every
  ff_cold operating point fail, so SPARSE stays; the lock run at gear 3 ps moved DDJ by
  0.11 ps at tt (1.316 to 1.429 ps) for 10 % less time, and trapezoidal 4 ps was no faster:
  the lock run's steps are set by its edges, so it stays at gear 2 ps.

## div2: base-collector forward bias in the whole macro
- **What:** bench soa (whole macro, PRBS7 at 1 Vpp, 2026-12-22) read 0.31-0.41 V on the upper
  pairs of every divider stage (worst 0.406 V, stage 2, ff_cold) against 0.3 V; the block
  bench had read 0.36 V.
- **Cause:** at each clock edge the pair that turns on charges its emitter node, which the
  off clock device had left about 0.35 V away; the spike adds 0.1-0.15 V to the 0.25 V
  swing, most in stage 2, whose clock is stage 1's full swing.
- **Fix:** div2 parameter SWING (load = SWING/ITAIL); div32 sets 0.155/0.12/0.14/0.14/0.14 V:
  0.13-0.27 V in the macro; divides 3.5-7 GHz at every corner, duty 46.7-49.4 % (bench div32).

## cml2cmos: input pair forward bias
- **What:** 0.36 (ss_cold) to 0.45 V (ss_hot) on Q1/Q2 (bench soa); the schematic's note said
  at most 0.15 V.
- **Cause:** the HV pmos diode drops 1.0-1.2 V, not about 0.9 V, and the bases sat at L1.
- **Fix:** an rhigh divider (18 k / 126 k) puts the bases 0.2 V below L1: at most 0.143 V.
  Wider pmos diodes (4x) reached 0.13 V but pushed duty to 38.5 % at ss_hot, 7 GHz.

## cml2cmos: LV overshoot at ff_cold (open)
- **What:** 1.337-1.338 V across the output inverter's nmos at ff_cold (bench soa).
- **Cause:** VDDD = 1.32 V at ff_cold is the LV limit itself; gate-drain coupling pushes any
  rail-to-rail node past a rail.
- **Tried:** an HV output inverter (OUT rang 175 mV past the rails into CKDIV's load); an HV
  first inverter as well (duty 41-60 %, no output at ss_hot); 37 fF on OA (duty 41 %).
  Reverted; pending.

## inbuf: base-collector forward bias at 1 Vpp
- **What:** 0.33-0.336 V on stages 1-2 at ss (block runs of the first cut).
- **Fix:** level shifts 80/40/20 mV become 44/9/20 mV: 0.2895 V (block bench, ss_cold) and
  0.281 V in the macro (bench soa); gain 31.2-40.9 dB and -3 dB 9.35-13.7 GHz unchanged.

## delay: Vce past 1.6 V (open)
- **What:** bench soa reads Vce 1.63-1.85 V on the delay cell's pairs (worst 1.848 V, xq22,
  ss_cold) against BVCEO 1.6 V typical; a block bench of the cell alone reads 1.64-1.86 V.
- **Cause:** pairs driven at L1 put their emitters two Vbe below VCC while their collectors
  sit at L0.
- **Tried (2026-12-22, not adopted this issue):** three stages without followers, each driving
  the next from its collectors shifted down by a common resistor (0.45 V, 0.3 V), HV tails on
  stages 2 and 3, 78 fF a node: Vce at most 1.42 V and base-collector bias at most 0.125 V at
  five corners, rise and fall within 0.03 ps; but the delay reads 40.2 ps at ff_cold and
  61.7 ps at ss_hot against 40.8-61.2 ps (the first cut: 40.2 ps at ff_cold too), because
  rppd x MIM alone spread 1.45:1 between those corners and the HBT corners add about 8 %;
  and DDJ at tt rose from 1.30 to 1.53 ps (lock bench, 40 mVpp). Two stages (stage 2 from
  stage 1's shifted collectors) spread 1.53-1.58:1 with equal caps, or left up to 12 ps of
  1-UI intersymbol interference with the capacitance moved to one stage. Not adopted: it
  arrived after this issue's sign-off run had started, and it moves every lock figure.
  With it, the macro's worst Vce is the EX-OR's forcing device QZ, 1.608 V at ss_cold.
- **Note:** a delay bench started from a one-sided operating point sees the first edge 2-3 ps
  late per stage from self-heating (the pair that was on sits about 19 K hotter, 5 ns time
  constant): block benches of CML cells start balanced.

## dac: the whole chain had no DC solution at ff_cold (R16)
- **What:** bench dacop (the whole macro, `op` at codes 0, 16, 32, 64, 127) failed gmin and
  source stepping and the transient operating point at all five codes at ff_cold.
- **Cause:** the reference OTA drove the unit gate line VG directly, so VG had no DC path of its
  own; through gmin stepping it sat near 0 V with every unit off and every T-F/F tail at zero
  current, where HBT self-heating stalls in the cold (with `selft=0` the same chain converged).
- **Fix:** IREF flows into VG through a replica cascode MCR, so VG is the replica's own diode,
  and the reference OTA only holds the replica's drain at VREF through MCR's gate. dacop then
  solves 25 of 25 (five corners, five codes), by source stepping at ff_cold. Margin is thin:
  with ideal DAC currents the chain at ff_cold still fails dynamic gmin, and the idle
  injection pair's off side (about 1 nA) stalls a bias + DAC + T-F/F deck at tt.

## dac: two loops under 45 degrees (R17)
- **What:** bench stability gave 41 deg (TINJ) and 44 deg (replica regulator) at about 100 MHz
  unity gain, ff_cold, code 0.
- **Cause:** their cascodes (w = 32u) put only about 0.15 pF on the OTA outputs.
- **Fix:** 0.73 pF cmim on each of those gate lines; least margin 64.0 deg (hold loops, ss_cold).

## dac: R10 at ff_hot
- **What:** 2.0003 % from 0.25 V to 0.8 V (bench dacout, ff_hot).
- **Cause:** OTA gain about 6 with l = 1u devices.
- **Fix:** l = 2u (pair w = 4u): worst 1.50 % (ff_hot).

## dac: the latch total followed its copy's drain (R13, first step)
- **What:** 0.905-1.202 mA per latch over the corners (bench dacout).
- **Cause:** the copy MB's drain sat at VDDD - Vgs (0.21-0.52 V) against VBN (0.24-0.37 V).
- **Fix:** a replica-stack bias on the cascode MBC's gate; MB's drain within -26..+13 mV of
  VBN; 0.996-1.061 mA. Two earlier versions failed: fed from VCC through rhigh, the drain
  ended 74 mV off VBN at ss_cold; fed from a mirror of MP1, it formed a loop that lost the
  ss_cold operating point. A total that tracks the load resistor (R13's full fix) is not built.

## Frequency plan: code 0 too fast at the fast corners (R11)
- **What:** on the drawn core, fcover gave f(code 0) = 4911 MHz at ff_cold and 4884 MHz at
  ff_hot, and the latch-total repair above raises ff_cold's bottom by about 60 MHz: code 0 sat
  on the target with no room for mismatch (sigma 2.8 % at code 0, 10 samples at tt).
- **Fix:** read share 0.519-0.703 (358 fixed read fingers, LSB 1.449 uA, 69-finger
  replica) instead of 0.55-0.694 (a first try at 0.5145-0.6986 left ss_hot code 127 at
  5079 MHz, under the 5113 MHz row); README gives fcover at five corners after it.

## The free-running frequency drifts for nanoseconds after the start kick (open)
- **What:** in the whole macro the 4-cycle mean frequency falls by about 15 MHz from 1 ns to
  7 ns after the start (ff_cold and tt, code 0); the T-F/F alone with ideal tails and bias
  settles within 1 ns (scratch decks, 2026-12-22).
- **Cause:** outside the T-F/F, not isolated: 2 pF on each DAC output left the drift as it was.
  The freerun definition's window (2 ns, then 16 cycles) therefore reads a few MHz above the
  settled value that the calibration's 5 us count sees.
- **Fix:** none yet; the phase model must take f_fr from the settled value (model issue).

## tff_fr: no operating point for the extracted T-F/F at tt
- **What:** the tff block bench (three extracted T-F/Fs, ideal tails, new share law) lost its
  operating point at tt (clean-clone CI run, 2026-12-22): gmin, source stepping and the
  transient operating point all failed.
- **Cause:** the idle injection pair's inputs 0.25 V apart leave its off device at about 1 nA,
  where the HBT self-heating model stalls (the DAC's R16 note saw the same in a bias + DAC +
  T-F/F deck).
- **Fix:** the bench holds the idle inputs 0.2 V apart (off device about 50 nA, 0.05 % of
  TINJ): solved at tt. The macro itself still takes the EX-OR's own idle levels.

## dac: ff_cold operating point lost again with the 69-finger replica (R16)
- **What:** after the share change (read share 0.519-0.703 with a 69-finger replica and
  injection copy), the whole macro's operating point failed at ff_cold at most codes; every
  ff_cold item of lock, detune, freerun and startup had no value (sign-off run 3).
- **Cause:** not isolated. The change had raised the unit finger's current from 1.136 to
  1.449 uA (69 fingers for the same IREF), and the macro had solved 25 of 25 at the lower
  density; the margin was already thin (note above).
- **Fix:** replica and MINJ back to 88 fingers of 1.5u (1.136 uA each); fixed read and hold
  parts 457 and 261 fingers; steered bit k 2^k fingers of 1.915u (LSB 1.451 uA); share law
  still 0.519-0.704. dacop solves at ff_cold at codes 0, 16, 32, 64, 127 (signoff sim,
  2026-12-22). freerun's step at ff_cold is then 28.3 MHz, over the 7-26 MHz row (open).

## Phase model: out of memory before the first reset
- **What:** the first calibration bench run grew to 24 GB and was killed before printing.
- **Cause:** the model's code input is X until the calibration is reset; the table lookup then
  gave 0 MHz, an infinite wait time, and a zero-delay loop of forked waits.
- **Fix:** the model holds its phase while code or injen is unknown, and forks a wake-up on
  s, code and injen only while injection is on (injection off: plain waits to the next half
  period, 24 s instead of 32 s for the typical table).

## Calibration bench: a second calibration read the first one's done
- **What:** the CKDIV-stuck case reported done at 0 us with code 50.
- **Cause:** done stays high after a calibration until en rises again and passes its
  synchroniser; the bench waited for done alone.
- **Fix:** the bench waits for busy, then for done.

## tff_fr: the operating point failed again at tt (second time)
- **What:** in the clean-clone CI run after the DAC's finger change (2026-12-22), tff_fr at
  tt found no operating point (HBT temperature limiting received NaN; gmin, source stepping
  and the transient operating point failed), although only the read shares had moved by
  0.1 %. Idle inputs 0.225 V apart solved it, 0.2 and 0.3 V apart did not: the solve is luck.
- **Cause:** as before, HBT self-heating near zero current during the operating-point search
  of three extracted T-F/Fs with ideal tails.
- **Fix:** the bench solves no operating point: supply, tails and idle inputs ramp up from
  zero over 0.5 ns (uic) and the figures start 2 ns after the ramp. All five corners run.

## model_params: the EX-OR's operating point at ff_hot
- **What:** the block runs of the phase model's parameters (EX-OR driving the T-F/F) found no
  operating point at ff_hot on the schematic with rshunt = 1e9; bench xor_pulse alone fails
  the same way there on the schematic (`signoff sim signoff/xor.toml xor_pulse --corner
  ff_hot --schematic`, 2026-12-22), while its extracted run, which the sign-off judges, solves.
- **Cause:** not isolated (HBT self-heating near zero current, as in the T-F/F notes above, is
  the likely one).
- **Fix:** the decks with the EX-OR set rshunt = 1e8 (10 nA/V on every node): solved at all
  five corners; at tt it moves latency and pulse width by 0.04 ps and f_fr by 0.14 MHz.

## model_params: the bias cell in the EX-OR decks
- **What:** bias cell, L1 reference, EX-OR and T-F/F in one deck gave no operating point at tt
  (NaN in the HBT temperature limiting).
- **Fix:** those decks take VBN and VBH as ideal sources at the values that the bias cell gives
  in the table deck, as the EX-OR's own bench does.

## model_params: the averaged Adler equation misread the injection
- **What:** omega_L and psi from the averaged equation alone left the model 0.1 rad off the
  transistor's locked phase at tt.
- **Cause:** omega_L x pulse width is about 0.43 rad, so the phase is not linear through a
  pulse and averaging sin(2 phi - psi) over it is not exact.
- **Fix:** the first fit is refined by Newton's method on the model's own equation stepped
  through one UI; the model then lands within 0.013 rad of the transistors at +-30 MHz and at
  +90 MHz, a detuning left out of the fit (five corners, 2026-12-22).

## Calibration bench: the CID phase extrapolated the wrong way
- **What:** the known-answer test of a 20 MHz detuned clock through 31 bits with s = 0 read
  -0.102 UI against -0.1266 UI.
- **Cause:** the phase at the run's end was advanced from the last edge by the clock's rate
  less the grid's, the reverse of the edge-on-grid phase's own sign; and the test's start
  included the last pulse.
- **Fix:** grid rate less clock rate, and the test starts from the first edge after the last
  pulse: -0.1265 UI.

## DAC law: freerun_step (R12) against fcover_code0 (R11), three recorded attempts
Runs of 2026-12-22 on the schematic core in a scratch copy (`signoff sim` freerun, fcover,
stability at five corners, tff_fr on the extracted T-F/F; nothing landed). The frequency's
slope against the read share at 4899.5 MHz is 19.9 GHz per unit share at ff_cold, 16.9 at tt,
17.1 at ff_hot, 16.2 at ss_cold and 12.9 at ss_hot (a DC run of every code, then a fit per
corner), so the step at the code reached is that slope times the LSB wherever the code sits.
- **Attempt 1** (two segments on CODE6: fixed read 445 and hold 281 fingers, steered fingers
  1.68u, plus 0.29u fingers on bits 0-5 switched by CODEk AND CODE6): met freerun_step and
  fcover_code0 at five corners; broke tff_fr_code127 as attempt 3.
- **Attempt 2, one straight line at the edge** (fixed 447 / 283, steered 1.77u): freerun_step
  26.23 MHz at ff_cold (code 23) against 26, with 3.5 MHz left on fcover_code0 at ff_hot.
  **Cause:** R12 at ff_cold needs an LSB of at most 26 / 19.9 GHz = 1.31e-3 of the latch, and
  R11's span (share <= 0.5114 at code 0 at ff_hot, >= 0.6749 at code 127 at ss_hot) needs about
  1.32e-3 per code: no single LSB fits (the committed 1.451e-3 is 10 % too coarse).
- **Attempt 3** (attempt 1 re-centred: fixed 446 / 281, steered 1.67u, added 0.285u): freerun
  step 24.59 / 23.33 / 18.45 / 24.52 / 20.59 MHz and fcover f(0) 3593.2 / 2958.8 / 3047.6 /
  4273.1 / 4445.0 MHz (tt, ss_cold, ss_hot, ff_cold, ff_hot), fosc within 10.6 MHz of the
  target, f(127) >= 5151.4 MHz, loop margin >= 64.1 deg; DNL 0.08-0.11 LSB. **Failed:** the top
  share falls from 0.7036 to 0.6811, and the extracted T-F/F alone with ideal tails then reads
  4927.2 MHz at ss_hot against tff_fr_code127's 4929.5 (R14); and tt's step, in the upper
  segment, keeps 1.4 MHz of margin against a mismatch spread of -1.6 / +1.3 MHz (ten samples,
  old law).
- **Fix:** none landed; both rows stay open (signoff/pending). Not run: 0.335u added fingers
  (top share 0.6835, about 4956 MHz for the extracted T-F/F at ss_hot on the fits), which
  raises tt's step to about 25.3 MHz, inside the mismatch spread of the 26 MHz bound.

## model_params: the front-end deck at 75 C
- **What:** `make model_params_temp` (bench model_params at tt over 0-85 C): the deck front
  (input buffer, delay cell, EX-OR and T-F/F from the PRBS7 source) gave NaN at its operating
  point at 75 C alone ("trouble with xqr", the L1 reference's npn13G2); 70 and 80 C solved.
- **Cause:** a marginal operating point; not isolated further.
- **Fix:** that deck sets gmin = 1e-11 (against the sign-off's 1e-10): solved at 75 C; so did
  rshunt = 1e7 instead, which loads every node more and was not taken. The five corners' and
  the temperatures' parameters were made again with it (make model_params, make
  model_params_temp, 2026-12-22).

## soa: the static-swing transient at fast MOS with slow passives
- **What:** `make crossings`, bench soa at x_ff_wcs_hot (ff MOS, wcs res and cap, 2.375 V,
  85 C), code 0: ngspice stopped with "timestep too small" at 1.607 ns of the deck's
  static-swing transient, at the delay cell's xq12, as the master latch's pull ramps in after
  the slave's ends at 1.55 ns; the 13 ns PRBS7 transient before it had completed.
- **Cause:** the hand-over from the slave's pull to the master's at a 2 ps maximum step; not
  isolated further.
- **Fix:** that transient runs at a 1 ps maximum step (benches/soa.sp): x_ff_wcs_hot solves
  at codes 0 and 127 (Vbc 0.306 V, swing 278.1-303.2 mV, still over their bounds: pending
  crossings), and ff_cold reads as before (242.9-268.3 mV) (make crossings-soa-x_ff_wcs_hot,
  crossings-soa-ff_cold, 2026-12-22).

## xor_pulse: the EX-OR's operating point at ff_hot, and its self-heating
- **What:** with the drawn EX-OR's MOS fingers merged (layout/extract.tcl), bench xor_pulse at
  ff_hot found no operating point (NaN in the HBT temperature limiting, then gmin and source
  stepping failed), as the schematic already did; Magic's unmerged extraction solved, only
  by true gmin stepping (`signoff sim signoff/xor.toml xor_pulse --corner ff_hot`, with and
  without `-D pex=` and `--schematic`, 2026-12-23).
- **Cause:** a marginal operating point (HBT self-heating near zero current), which the
  way the fingers are written tips either way.
- **Fix, first try:** no operating point: supplies, biases and the L1 reference's current
  ramp up from zero over 0.5 ns (uic), the data edges 1.9 ns later, as the T-F/F's bench
  does. **Failed:** at ff_hot the pulses read 45.5 ps against 47.3 ps from a solved
  operating point, and ICC 1.94 against 2.20 mA: the npn13G2's thermal time constant is
  about 5 ns (rth 11.3 K/mW, cth 0.43 pJ/K at Nx = 1), so 2 ns after the ramp the devices
  are still cooler than in operation.
- **Fix:** the same ramp, the data edges 25 ns (5 time constants) after it: at ff_hot
  47.09 / 47.70 ps, 2.205 mA (a direct ngspice run of the bench, 2026-12-23), within
  0.2 ps and 0.1 % of the solved operating point. The bench costs about 33 s a corner.
  Not changed: bench tff_fr (signoff/tff.toml) also reads 2 ns after its ramp
  (signoff/pending, tff_fr_thermal).

## startup: no figure at code 127, ff_hot, on the drawn core
- **What:** the clean-clone `.ci/run` of commit e5266ae (2026-12-23, the first with the drawn
  T-F/F and EX-OR in every macro run) printed no t_osc_ns for row startup at ff_hot, code
  127: final swing 47.5 mV, under the bench's 50 mV floor for "oscillation" (8.10 ns at
  51 mV on the schematic core, sign-off run 4).
- **Cause:** the floor, not the oscillator: a rerun of that deck with the swing read every
  2 ns shows the swing growing from 1.6 mV (2-4 ns) to 48.9 mV (10-12 ns) and holding at
  47.5 mV; at 7.44 GHz the T-F/F's clock swings that little. The 50 mV floor had been chosen
  as a sure sign of oscillation, and it rejects a sustained one.
- **Fix:** "no oscillation" is a final swing under 5 mV (the kick alone moves a latch node by
  about 0.1 mV, a T-F/F that settles leaves max - min near zero); the swing is printed. At
  ff_hot, code 127: t_osc 9.21 ns against 10 (`signoff sim signoff/tanlock.toml startup
  --corner ff_hot --at code=127`, 2026-12-23). The small clock swing at the top code stays
  on signoff/pending (clock_swing_top).

## CI's cost with the drawn core: 144 core-minutes
- **What:** the same `.ci/run` of commit e5266ae took 22 min 14 s and 144.0 core-minutes
  (8559.5 s user, 79.6 s system) against 130: lock 70, detune 36, startup 10, fcover 6,
  power 3 core-minutes of run-folder time, the rest (leaves, calibration flow, faults,
  tests) about 19.
- **Cause:** the lock transient (45.2 ns at the gear method, 2 ps maximum step) is about two
  thirds of every lock, detune and power run; the secant trim search had already cut the
  passes from 7 to 4-5.
- **Fix:** the lock transient by the trapezoidal method at a 3 ps maximum step. Against the
  gear method at 1 ps (lock at 40 mVpp on the drawn core, direct ngspice runs of the CI run's
  decks, 2026-12-23): at tt DDJ 1.306 against 1.278 ps (gear 2 ps: 1.345; trapezoidal 2 ps:
  1.278), period error 0.00635 against 0.00670 % (gear 2 ps: 0.00588); at ff_cold DDJ
  0.999 against 0.989 ps (gear 2 ps: 1.017). A run took 183 s against 228 s at gear 2 ps.
  The trapezoidal method at 4 ps locked tt in the other lock state with DDJ 1.347 ps: not
  taken.
- **Result, and two more tries:** sign-off run 9 (commit 38e5d65) took 137.4 core-minutes.
  The trim search's first two readings (codes 32 and 96) then went coarse (trapezoidal at
  4 ps, to 3.6 ns, 8 cycles after 1 ns, about half a normal pass; make trimcheck: the binary
  search's code at all 15 runs, 30 of 65 passes coarse): sign-off run 10 (commit 07704c4)
  took 142.8 core-minutes, the saving hidden in the spread from run to run. Also tried and not taken: the lock transient at a relative tolerance of 1e-3 (the
  same figures and steps: the 3 ps step bounds it), bench startup by the trapezoidal method
  (t_osc 9.057 ns at ff_hot, code 127, as gear at 1 ps gives 9.058, at gear 2 ps's cost), and
  the data source as a B-source pwl() without breakpoints (lock at tt: 159 against 166 s, the
  same figures to 0.002 ps of DDJ: about 4 minutes of CI, not enough).
  **Then:** sign-off runs 11 and 12 (commits 464a951 and cef130e, the same decks) took 107.3
  and 98.5 core-minutes, every run a quarter to a third faster than in run 10: the
  machine's speed varies more than these cuts. 130 core-minutes (the room left for the
  model's block runs) is met in the last two runs and missed in runs 9 and 10; the budget of
  200 holds in all.

## rebuilt: hand-written test cases under the generated patterns' name
- **What:** the clean-clone `.ci/run` of commit e5266ae failed the sign-off's rebuilt check:
  tests/cases/*.spice held 8 files against the 2 that scripts/patterns.tcl writes.
- **Cause:** the extraction's and the trim searches' hand-written test netlists were put
  beside the generated PRBS7 and CID patterns, whose committed copies that check compares
  with a fresh build.
- **Fix:** they moved to tests/cases/extract/ and tests/cases/trim/ (commit 38e5d65); the check
  is unchanged. Sign-off runs 9-12: rebuilt 9 of 9 passed.

## DDJ under mismatch at ss_hot: the clock's duty error
- **What:** bench lock at ss_hot, 40 mVpp, on the drawn core of commit a178707, ten mismatch
  samples of seed 1001 (a draw that CI's rows do not make; `signoff sim ... lock --corner
  ss_hot --samples 10 --seed 1001`, 2026-12-23): DDJ 1.91-9.92 ps, 6 of 10 over 5 ps; the
  clock's duty error (lockfig's duty_err_ps) -6.76 to +9.79 ps, 5.5 ps rms, while the
  nominal run read 1.32 ps and 0.02 ps.
- **Cause:** static offsets of the T-F/F against the clock's crossing slope (about 2.2 mV/ps at
  ss_hot's 140 mV). Mismatch kept in one group at a time over the same ten seeds (direct
  ngspice runs of those decks, every other instance at mm_ok=0): the T-F/F's switching pairs
  with the injection pair and cascodes 3.80 ps rms (up to 9.36), the four followers with
  their sinks 3.39 ps rms (up to 7.87), its loads and MIMs 0.59 ps rms, every other leaf
  0.02 ps. Two units a device (R20) divide each share by at most the square root of 2,
  which leaves about 3.9 ps rms: not enough for 3.5 ps in every sample.
- **Fix:** the clock pins AC-coupled (cells/ckac.sch: 400 fF in series, 5 kohm to the mean of
  the followers' outputs), so no static offset upstream reaches the crossings; no loop is
  added. The same ten samples with it (commit a178707 plus ckac only): DDJ 1.32-1.82 ps,
  duty error within 0.33 ps; the trim codes unchanged. The swing at the pins falls to about
  0.89 of the followers'.

## EX-OR pulse width after the common-centroid redraw
- **What:** the EX-OR's cross-quad layout (R20) shortened its pulses at tt from 47.18 / 47.86
  ps to 43.78 / 44.59 ps and lengthened its delay from 13.6 to 19.2 ps (bench xor_pulse).
- **Cause:** longer emitter (E1, E2: 12.4 fF against 3.3 fF) and collector (XP, XN: 14.2 /
  13.8 fF against 7.1 / 6.4 fF) wiring between two quad rows; removing the E1/E2 wiring
  capacitance in the extracted netlist gave back 2.9 ps of width.
- **Fix:** the shields and the E1-E2 gaps opened from 0.4 to 0.8 um (0.5 ps back). Every
  corner now holds 42.14-45.10 ps against the row's 40.8 ps floor (least at ss_hot).

## T-F/F common-centroid draft: MP-MN coupling
- **What:** the first common-centroid T-F/F layout coupled MP to MN by 6.9 fF, which counts
  twice on a differential timing node.
- **Cause:** its collector tracks of the two nets ran side by side along the whole row;
  Magic's sidewall capacitance falls only as 1/gap out to 8 um.
- **Fix:** the channel tracks interleaved so that a P track never runs beside its own N
  track, and the tail tracks placed between the two collector tracks: 1.25 fF.

## model_params: no operating point at some temperatures after the split
- **What:** `make model_params_temp` on the common-centroid core (2026-12-23): the block run
  at tt, 15 C (deck `table`: five T-F/F copies with ideal tails, one a code) found no
  operating point: gmin and source stepping failed, then "timestep too small" at a slave
  read unit of the first copy; the 17 other temperatures and the five corners solved.
- **Cause:** the five balanced T-F/F copies solved together. The same deck at 45 C with the
  first copy alone solved (3450.08 MHz at code 0) and with the other four failed at the next
  first copy; with more Newton iterations and source steps (itl1=500, itl6=500) 15 C solved
  but 45, 50 and 55 C failed: the joint solve is fragile, not one temperature.
- **Fix:** one deck a code, each with one T-F/F copy (benches/model_params.tcl); the bias
  cell's VBN and VBH are read from the first. Not taken: the iteration limits above, the
  injection bases 0.15 V apart (15 C still failed), .nodeset on the latch and tail nodes (45 C
  still failed), and the supplies ramped from zero with uic (the bias cell did not start:
  VBN and VBH at 0.02 V).

## Block runs with the DAC in the transient: four times the cost
- **What:** the model's frequency table with the DAC itself driving each T-F/F copy (so that a
  DAC slip reaches the model) took 28-37 core-seconds a deck against 7 with ideal tails, and
  at tt its operating point failed (NaN in the HBT temperature limiting) while the EX-OR's
  output levels stood apart from t = 0.
- **Cause:** the DAC's PSP devices are costly to evaluate at every time step; the DAC,
  EX-OR and T-F/F solved together are a fragile operating point.
- **Fix:** the DAC's currents from its operating point alone (a DC sweep over the 128 codes,
  2 core-seconds), then the transients on ideal tails carrying them. The DAC's outputs are
  cascoded and regulated, so the oscillation does not move them.

## DAC operating point with the T-F/F as its load: none at 0 C
- **What:** bench model at tt, block runs at 0 C: the DAC's operating point with a T-F/F copy
  as its load failed ("timestep too small"; NaN in the HBT temperature limiting); 27 C solved.
- **Cause:** the T-F/F's HBTs in the DC solve, as in the failure above.
- **Fix:** each tail held by a source at the level where the T-F/F holds it (0.86 V read and
  hold, 0.74 V injection at tt); at tt the currents agree with the T-F/F-loaded solve within
  0.02 %.

## Bit weights summed: 6 MHz off at code 127
- **What:** the DAC's law built from its bit weights (code 0, each bit alone) was 0.26 % off
  the hold tail's own operating point at code 127, which moved f(127) by 6.5 MHz.
- **Cause:** the DAC's bits do not add exactly (the hold side at its least current).
- **Fix:** a DC sweep of all 128 codes in one deck (B-source bits of a swept code voltage),
  2 core-seconds.

## The first planted model fault was not caught
- **What:** the DAC's two top bits' unit arrays exchanged: with the model's table at codes 0,
  32, 64, 96, 127 and the injection code's own reading merged in, the calibration ended at
  code 85 (f 4882.7 MHz), which was also the best code of that table: cal_err_lsb 0, cid
  0.098 UI. Only the temperature stretch (a stretch row, no gate) moved.
- **Cause:** five table points interpolated linearly in code cannot show what the DAC does
  between them; the merged point made a local best where the search ended.
- **Fix:** the table at every code: the T-F/F's frequency against its read current (five
  transients), at each code's current from the DAC's DC sweep. With the fault the
  calibration ends at code 95 while the best code is 33: cal_err_lsb 62.

## Bench model voided its calibration figures when the model did not lock
- **What:** with the planted DAC fault, the model did not lock to PRBS7 at the code reached
  (31 MHz off), and bench model exited 1 before printing cal_err_lsb, so the fault stopped a
  bench instead of moving a figure.
- **Fix:** the calibration figures are printed first; a model that does not lock prints a
  note and no cid_drift_ui (the cid row then fails for want of a value).

## An included file that opens with `.control` loses its `$` substitutions
- **What:** with the summary headers taken out, benches/include/trim.spice, trim_binary.spice
  and lockout.spice opened with `.control`, and tests/trim_test.tcl's direct ngspice runs
  stopped ("missing if condition"): `if $x` read as `if`.
- **Cause:** ngspice 45 drops every `$` substitution of a `.control` block that stands on an
  included file's first line; a blank first line does not help. The sign-off inlines its
  includes, so its runs were not affected.
- **Fix:** each of the three files opens with a two-line comment naming this trap.

## Lock missed when INJEN rose at or just before data start
- **What:** with INJEN stepped from 0 to VDDD as cal raises it at done, from the operating
  point at INJEN = 0, at tt (code 65, 40 mVpp) the lock rows failed: period error 0.196 % and
  drift 0.081 UI with the edge 5 ns before data start, 0.424 % and 0.741 UI with it at data
  start (bench injstep on commit da0bfe6's circuit, 2026-12-24). No earlier deck stepped INJEN:
  each solved its operating point at the INJEN value that it kept throughout.
- **Cause:** INJEN swaps the gates of the EX-OR's two 470 um tails between the bias line and
  ground, so each edge takes a tail gate's charge from the line. That line was VBN, the DAC's
  reference: VBN fell by 23.6-25.2 mV (of 0.306 V) after the edge, and the T-F/F's tails and
  free-running frequency followed it for tens of ns.
- **Fix:** the EX-OR's tails on VBX, a bias line of their own (cells/bias.sch: a diode of
  VBN's current density at four times its current, so VBX equals VBN and recharges the gate
  four times as fast). VBN now moves by 0.7-1.6 mV over the 20 ns after the edge (data start
  included), VBX by 34-48 mV; both cases lock at five corners (make injstep, bench injstep).
  Tried first with VBX at the VBN diode's own current (1 x, tt): both cases locked (0.0107 and
  0.0116 %), but VBX fell 115 mV after the edge, from 306 mV, so the Gilbert cell's tail was
  nearly off for a while; 4 x was kept for margin (1 x was not run at the other corners).

## The datasheet let en rise before the DAC had settled
- **What:** the calibration sequence gave no wait between power-up and en. From a 1 ns ramp
  of VCC, VDDD and IREF, the DAC's gate line VG charges from the reference current for
  microseconds; a count begun then sees a starved T-F/F (div32 toggling by itself) and can
  clear bit 6, ending the calibration far from the best code.
- **Cause:** every calibration bench takes f(code) from settled runs and every transistor
  deck starts from the operating point, so no run looked at the first microseconds.
- **Fix:** bench powerup (bias cell and DAC from a 1 ns ramp, code 64): the tails come
  within 0.1 % of their final values 1.63-3.07 us after the ramp (ff_hot the slowest); the
  datasheet's calibration sequence now asks for en no sooner than 10 us after the supplies
  and IREF are within range. The start-up row's conditions (from the settled operating point)
  are now stated beside its figures.

## model_params_temp: no operating point at 15 C with the VBX branch
- **What:** `make model_params_temp` after the bias cell gained VBX (2026-12-24): the table
  deck at code 96, tt, 15 C (one T-F/F copy on ideal tails, the bias cell beside it) found no
  operating point ("timestep too small" after gmin and source stepping; NaN in the HBT
  temperature limiting). 14 and 16 C solved, and so did 15 C with the bias cell's VBX branch
  taken out.
- **Cause:** the joint Newton solve of the balanced T-F/F copy is fragile (as before the
  split into one deck a code); the added node moved its path at that one temperature.
- **Fix:** the table decks allow 500 Newton iterations at the operating point (itl1=500):
  15 C then reads 5758.16 MHz at code 96, the same as without the branch; a point that solved
  within the default 100 iterations takes the same path.
