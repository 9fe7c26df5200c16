# Code notes

What each source file does, with its inputs, outputs and figures. The reasons for particular
lines (units, chosen values, simulator traps) are comments beside those lines. The phase
model's benches and block runs (benches/model.tcl, model_params.tcl, detunefig.tcl and
benches/model_params/) are described in doc/model.md.

## benches/dacop.sp

Design review R16: the whole chain's DC operating point at codes 0, 16, 32, 64 and 127, with
injection off. Prints the DAC's gate line, a summing node, the clock's offset and
op_ok_cN = 1 when the operating point solves.

## benches/dacout.sp

Block bench of the DAC: output currents over 0.25-0.8 V (R10), LSB, DNL, per-latch totals
(R13) and supply currents. The outputs are held at voltage sources, into which the DAC sinks.
The sign-off supplies the kit's models for the corner, vdd, vddd, the temperature and the
cells (bias, dac).

## benches/detune.sp

Rows detune_period and detune_phase: the trim search reaches the code and measures the
free-running frequency f_fr at it (INJEN = 0); the bit rate is then set to
2 x (f_fr + detune_mhz), injection enabled, and the lock run and its figures are those of the
lock bench, with the UI of that bit rate, at 40 mVpp. The post script benches/detunefig.tcl
prints the lock figures, makes block runs at the run's code on the run folder's netlists and
runs the phase model with them at the same corner, code and detuning: model_err_ui (row
model_match; doc/model.md). The sign-off supplies the kit's models for the corner and the
leaf cells' netlists.

## benches/div32.sp

Block bench of the divider: a sinusoid at 3.5, 4.8995 and 7 GHz, 150 mVpp differential at L1,
into div32, whose output OUT (0-VDDD at f/32) drives 20 fF. Run with
`signoff sim CONFIG div32 --corner C`: the sign-off supplies the kit's models, the leaf cells'
netlists, vdd, vddd and the temperature. At each frequency: fout_mhz, duty_pct, trise_ps and
tfall_ps (10-90 % of VDDD); at 4.8995 GHz also icc_ma (div32 alone, from VCC), iddd_ma and
vin_mvpp; divides = 1 when all three frequencies divide by 32. The 4.8995 GHz run goes to
soa.raw, from which benches/soa.tcl prints the divider's safe-operation figures (Vce,
base-collector forward bias, LV terminal differences, tails).

## benches/fcover.sp

Rows fcover_code0 and fcover_code127 (the project's own, signoff/tanlock.toml): the free-running
frequency with injection off at codes 0 and 127 (and 64, for the datasheet's tuning curve,
with no row). The code range must cover 4.8995 GHz with margin for mismatch and extraction
(R11, R14).

## benches/freerun.sp

Rows freerun and freerun_mc: fosc_mhz, the mean frequency over 16 cycles after 2 ns of
settling with INJEN = 0, at the code that calibration reaches (the trim search of
include/trim.spice, which measures exactly that at every pass). Also printed: code (the code
reached) and step_mhz, the frequency step to the next code at that code (R9: 7-20 MHz). The
sign-off supplies the kit's models for the corner and the leaf cells' netlists.

## benches/inbuf.sp

Block bench of the input buffer: gain, bandwidth, current, L1 levels and limiting at 40 mVpp
and 1 Vpp, and at 1 Vpp the largest base-collector forward bias and Vce of each stage. Run
with `signoff sim CONFIG inbuf --corner C`: the sign-off supplies the kit's models for the
corner, the leaf cells' netlists, vdd and the temperature.

## benches/lock.sp

The lock bench: the trim search reaches the code with injection off; then injection on, 5 ns
of logic 0 and PRBS7 at vin_pp (the row's `at`) to 40 ns after data start. It prints the code
reached, the trim search's free-running reading there and the step to the next code, and
writes the clock, the divided clock and [ui, tdata, tend] for benches/lockfig.tcl, which gives
the lock figures over the window. The sign-off supplies the corner's models and the leaf
cells' netlists.

## benches/injstep.sp

Rows injstep_period and injstep_phase: the lock bench with INJEN stepped as the calibration
raises it at done. The trim search reaches the code with injection off; the run then starts
from the operating point at INJEN = 0, and INJEN rises from 0 to VDDD in 60 ps at data start
less inj_lead (the row's `at`: 5 ns and 0). It prints the code reached, the INJEN edge's time,
and how far VBN and VBX fall over the 20 ns after the edge (vbn_dip_mv, vbx_dip_mv) and their
difference at the edge; it writes what benches/lockfig.tcl reads, with lock_inj.txt (the edge's
time) for the lock time.

## benches/power.sp

Row power: total_mw, the mean of VCC*I(VCC) + VDDD*I(VDDD) + VCC*IREF over the lock window
while locked to PRBS7 at 40 mVpp, at the typical corner (the data source's power not
counted). The run is the lock bench's; the power waveform goes to power.txt, which the post
script benches/lockfig.tcl averages over the same window as the lock figures. The sign-off
supplies the kit's models for the corner and the leaf cells' netlists.

## benches/powerup.sp

Block bench, run by hand at each corner: the bias cell and the DAC at code 64 (as cal's reset
leaves it) from a 1 ns ramp of VCC, VDDD and IREF, the DAC's outputs held at 0.45 V, 10 us from
the all-zero state. For VG, VBN, VBX and the five tail currents: the time after the ramp when
each comes within 1 % of its value at 10 us for good, and within 0.1 % for the tails; prints
vg_settle_us, vbn_settle_us, vbx_settle_us, tails_settle_us, tails_settle_fine_us and the
largest change over the last 2 us (final_drift_pct). The datasheet's wait before en rests on it.

## benches/settle.sp

Review case: the free-running frequency after a calibration code step (bias, DAC and T-F/F,
injection off). Requirement: after any search step the free-running frequency is within 2 MHz
of its final value 100 ns after the step. Two transients in one control block, each 272 ns
from the DC point at code 64: run 1 steps to 96 (up), run 2 to 32 (dn), at 10 ns, all bits
together with 20 ps CMOS edges. For each step, from the zero crossings of ckp - ckn, every mean
over whole cycles inside its window:

- settle_X_mhz: the settled frequency, mean over 160..260 ns after the step;
- settle_X_100_mhz: the mean frequency over 100..150 ns after the step;
- settle_X_err_mhz: the latter less the former (requirement: |err| <= 2);
- settle_X_ns: the time after the step after which the 16-cycle mean frequency (a window
  started every 1 ns up to 240 ns) stays within 2 MHz of the settled value;
- settle_X_pre_mhz: the mean frequency over 5..10 ns, at code 64 before the step (a check).

## benches/soa.sp

Bench soa: the whole macro at code `code`, injection on, PRBS7 at vin_pp (both from the row's
`at`), written to soa.raw for benches/soa.tcl, which prints the safe-operation figures. A
second transient holds each latch of the T-F/F at rest to read its static swing
(swing_min_mv, swing_max_mv; R2, R13).

## benches/stability.sp

Design review R17, row loop_stability: the phase margin of each feedback loop of the DAC at
code `code`, by Tian's method. The circuit is the bias cell, the DAC and the T-F/F whose tails
the DAC feeds, with the macro's wire loads on the tail lines. Prints pm_deg, fu_mhz and t0_db
of each loop and phase_margin_deg, the least margin. The sign-off supplies the kit's models
for the corner and the leaf cells' netlists.

## benches/startphase.sp

Design review R1: the data's start phase against the free-running clock, swept over 2 UI in 8
steps at tt (make startphase: dstart = 0, 0.25, ... 1.75 from the bench's `at`). Otherwise the
lock bench: the trim search reaches the code with injection off; then injection on, 40 mVpp
PRBS7 from data start tdata = 5 ns + dstart UI to 40 ns after it; the clock and
[ui, tdata, tend] go to lock_ck.txt and lock_par.txt for benches/lockfig.tcl. The sign-off
supplies the kit's models for the corner and the leaf cells' netlists.

## benches/startup.sp

Row startup (t_osc_ns): injection off, code `code` (the row's `at`), the whole macro from its
solved operating point; a current of 1 uA for 10 ps into the master latch node MP at t = 0.
t_osc_ns is the time from the pulse's start until |v(ckp) - v(ckn)| first reaches 90 % of half
its final peak-to-peak swing (the swing's envelope at 90 %), the final swing taken over the
last 2 ns of a 20 ns run; a final swing under 5 mV prints no figure. The swing itself is
printed (swing_final_mv); the clock's swing at the codes that calibration reaches is bench
lock's clock_swing_mv.

## benches/trimcheck.sp

Block bench with no row: the whole chain with injection off, as bench freerun, runs the binary
trim search (include/trim_binary.spice, the reference) and then the secant search that every
whole-macro bench uses (include/trim.spice), on the same corner and mismatch sample. Prints
each one's code and free-running reading at it, the difference of the codes (secant - binary;
0 for a rising f(code)), each one's simulations (5.5 and 8.2 ns transients alike) and
mismatch verdict (1: the probe never moved, R7). scripts/trimcheck_summary.tcl sums the runs
of `make trimcheck`.

## benches/include/chain.spice

The fixture of the whole-macro benches (lock, power, detune, freerun, startup, startphase,
soa and others): supplies, IREF, the PRBS7 source, the macro, its loads, and the sources of
the code and of INJEN. The including deck gives vin_pp (the sign-off's `at`, or a .param of
its own) and includes tests/cases/prbs7.spice.

## benches/include/lockout.spice

Included after a deck's lock run: writes what benches/lockfig.tcl reads, lock_ck.txt (the
clock v(ckp) - v(ckn) against time) and lock_par.txt (the three values [UI, data start, end
of the window] = [$ui_s, tdata, tdata + 40 ns]). The including deck sets the variable ui_s.

## benches/include/trim.spice

The secant trim search that every whole-macro bench includes: with injection off, the code
whose simulated free-running frequency is nearest 4899.5 MHz, by secant steps inside a
bracket, then the bracket's two codes, the nearer kept (the calibration's decisions). It needs
chain.spice's VC6..VC0 (parameters c6v..c0v), injv and vdddc. It leaves the variables
code_final, ffr_mhz, fstep_mhz, trim_ok and vbn_first (the mismatch probe at the first pass),
the chosen code applied (alterparam + reset) and the method back at gear. The search stops
after 12 simulations with trim_ok = 0.

## benches/include/trim_binary.spice

The binary trim search, kept as the reference of include/trim.spice (bench trimcheck runs
both on the same corner and mismatch sample): seven passes from the MSB, then the search's
result and its neighbour, the nearer kept. Its variables and echo lines carry the prefix
bin_ / "trim_binary:"; it leaves bin_code_final, bin_ffr_mhz, bin_fstep_mhz, bin_trim_ok and
bin_sims, and applies its final code only when the including deck sets bin_apply. A pass runs
to 5.5 ns; passes 8 and 9 run again to 8.2 ns when 5.5 ns gave fewer than 17 crossings.

## benches/calbench.tcl

Bench calbench: the calibration RTL (rtl/cal.sv) in Icarus around the phase model
(model/tanlock_model.sv) as oscillator and divider, with the self-checking bench
benches/calbench/cal_tb.sv, once per frequency table: each corner's, and the two edge tables
with the target exactly at code 0 and at code 127 (tests/cases, written by
scripts/ftables.tcl); about 25 s a table. It prints each run's check lines, then
failures = N (failed checks summed over the runs) and unknown_after_reset = N (output bits X
or Z at a clock edge after reset, summed). A compile error, a crash, a time-out or a run
without its SUMMARY line exits non-zero and prints neither figure.

## benches/lockfig.tcl

The lock figures, from the clock that a lock bench wrote into its run folder: lock_ck.txt
(wrdata of vd = v(ckp) - v(ckn)), lock_par.txt ([ui, t_data, t_end]), and power.txt (bench
power) or lock_div.txt (bench lock, v(ckdiv) - VDDD/2) when present. It prints
period_err_pct, phase_drift_ui and ddj_rms_ps (the rows' figures) and, for the record,
duty_err_ps (half the difference between the mean offsets of the rising and of the falling
crossings from the fitted grid, signed), mean_phase_ui, window_start_ns and clock_swing_mv
(the clock amplitude, a datasheet figure); with power.txt also total_mw, with lock_div.txt
also ckdiv_mhz; with lock_inj.txt (bench injstep, the INJEN edge's time) also
lock_after_inj_ns, the time from the edge to the first rising crossing from which every rising
crossing to the window's end lies within 0.1 UI of the window's mean phase (0 when the clock
already lies there at the edge). The lock window is the last 128 clock cycles that end at or before t_end. It
exits 1, printing no figure, on a missing file, an unread line or a window with fewer than 129
rising crossings.

## benches/lockrange.tcl

Block bench lockrange: the PRBS7 locking range of the T-F/F at one corner (design review R1,
R4, R18). It runs on transistors: the macro's front end (input buffer, delay cell, EX-OR,
wired and loaded as in the macro) drives the T-F/F with ideal tails (the DAC's share law) at
the code cs whose free-running frequency lies nearest 4899.5 MHz, fed by the whole-chain
benches' PRBS7 source at 40 mVpp. Three steps:

- table: the T-F/F alone at codes 0, 32, 64, 96 and 127, EX-OR output at rest, the bias cell
  at IREF = 100 uA; the frequency table (16 cycles after 2 ns), vbn and vbh; cs is the code
  whose interpolated frequency lies nearest 4899.5 MHz (as in bench model_params).
- idle: the front end and the T-F/F at cs with INJEN = 0 (the calibration state), PRBS7 at
  the pins; fr_idle over 64 cycles after 2 ns.
- lock: the same with INJEN = 1 and the bit rate 2 x (fr_idle + detuning), data from 5 ns,
  45.2 ns long. Each run writes lock_ck.txt and lock_par.txt in a folder of its own, and
  benches/lockfig.tcl gives period_err_pct and phase_drift_ui; a run is locked when the
  period error is at most 0.1 % and the drift under 0.05 UI.

Each edge is searched by bisection in 7 steps between +-40 MHz and +-400 MHz, a resolution of
(400 - 40) / 2^7 = 2.8 MHz.

Output, "name = number" lines: code_cs, fr_idle_mhz, edge_hi_mhz and edge_lo_mhz (detunings of
the last locked runs), halfrange_mhz = (edge_hi - edge_lo) / 2, centre_mhz = (edge_hi +
edge_lo) / 2 (the centre's shift from fr_idle: R4, R18), budget_mhz = halfrange - 2 x (40 +
|centre|), resolution_mhz and core_s. The logic-divider threshold of R3 is not measured here.
A failed simulation, a missing or unparsed value, an inner point that does not lock at 0 MHz
or an outer point that locks exits non-zero.

It runs as a command bench of the sign-off: $SIGNOFF_HEADER holds the corner's models and
parameters, $SIGNOFF_NETLIST the leaves of the bench entry's cell list (the drawn ones
extracted); a leaf of tff, xor, bias, inbuf and delay that it does not hold comes from
build/netlist/CELL.spice. About 20 ngspice runs a corner.

## benches/model_params/fit.tcl

The injection fit of bench model_params, sourced by benches/model_params.tcl and by
tests/model_fit_test.tcl: omega_l and psi of the phase model
d phi / dt = 2 pi (f_fr + shift s) - omega_l s sin(2 phi - psi), from the locked clock phase at
two detunings. A first fit from the model's equation averaged over a pulse is refined by
Newton's method on the model's own one-UI map. fit_injection returns omega_l, psi and the
averaged fit's values, or an error when the readings allow no stable solution or Newton's
method does not converge.

## benches/soa.tcl

The safe-operation figures of the whole macro (bench soa; the headroom and safe-operation
limits, design review R2 and R6), the post script of benches soa.sp and div32.sp. It reads
from a run folder run.sp with the files that it includes (the netlists, from which every
npn13G2 and every sg13_lv_nmos / sg13_lv_pmos instance is listed with its terminal nets) and
soa.raw (the binary raw file of the transient, with the voltage of every net that such a
terminal touches). Over every time point it prints:

- vce_max_v: the largest V(c) - V(e) of any npn13G2;
- vbc_max_v: the largest V(b) - V(c) (base-collector forward bias) of any npn13G2;
- lv_max_v: the largest |V(x) - V(y)| over the d, g, s and b terminals of any LV MOS;
- tail_min_v: the least voltage of any two-level tail, the emitter net of an npn whose
  collector is the emitter net of another npn (lower pair or cascode);

each with a line "soa: ..." naming the device (or tail net), its nets and the time; then every
tail's least and operating-point voltage (R6), and the worst of each in every cell. It exits
1, printing no figure, on a missing or garbled input, a net with no voltage, or a netlist with
no npn13G2, no LV MOS or no two-level tail.

## spice/div32.spice

The divider: a CML divide-by-32 (five div2 stages) and a CML-to-CMOS converter. CKP/CKN come
from the T-F/F's divider followers CDP/CDN (L1): 4.9 GHz, near-sinusoidal, down to 150 mVpp
differential; stage 1 divides over 3.5-7 GHz. OUT is CKDIV, 0-VDDD CMOS at f/32 (153.1 MHz on
target). It needs the subcircuits div2 and cml2cmos (build/netlist/div2.spice,
cml2cmos.spice).

## spice/tanlock.spice

The analog macro, an injection-locked half-rate clock recovery: 9.799 Gb/s NRZ in, 4.8995 GHz
out. It holds the leaf cells (xschem, cells/) and the divider (spice/div32.spice), with
estimated wire loads on the nets between blocks. Signal path: DINP/N -> inbuf -> D (L1) ->
EX-OR B and delay -> DD (L0) -> EX-OR A -> E (L1) -> the T-F/F's injection pair; the T-F/F's
CK -> ckac -> CKP/N, its CD -> div32 -> CKDIV. The bias cell gives VBN (the DAC's reference
and the other blocks' tails), VBH (the HV tails) and VBX, which only the EX-OR's two switched
tails load.

## rtl/cal.sv

The start-up calibration of the T-F/F's free-running frequency. It counts both edges of CKDIV
(clock / 32) over a gate window of N REFCLK cycles (bit rate / 64), 2N on target, and runs a
binary search of the 7-bit code from the MSB: set the bit, settle, count, keep the bit when
the oscillator is slow. After the LSB it measures the neighbour of the last code and keeps the
code whose count is nearer 2N. Inputs: clk_ref (REFCLK), rst_n (asynchronous), en (a rising
edge starts a calibration, a falling one aborts it), ckdiv. Outputs: code (64 after reset),
injen (0 during calibration, 1 after it or an abort), busy and done.

## model/tanlock_model.sv

The timed phase model of the macro (its injection and locking), in SystemVerilog for Icarus:
the clock phase phi in radians, 2 pi per clock period = 2 UI, under
d phi / dt = 2 pi (f_fr(code) + shift * s(t)) - omega_L * s(t) * sin(2 phi - psi), where
s(t) = 1 for pulse_ps after each din transition delayed by latency_ps, only while injen = 1.
Inputs: code, injen, din; outputs: ck (1 in the first half of each 2 pi period) and
ckdiv = ck / 32. With injection off the phase is linear in time, so the next half-period
boundary is computed, not stepped to; with injection on phi is stepped by dt_ps. The
parameters come from the file named by +params=FILE (in bench model and detune, the
params.txt of the run's own block runs; in calbench, a frequency table of tests/cases).
Benches calbench, model and detune, and tests/model_test.tcl, run it.

## layout/tff.tcl

The T-F/F's layout in Magic Tcl, drawn to match build/netlist/tff.spice: two pair rows, the
master above y = 0 and the slave its mirror below, every pair common-centroid (R20). Writes
build/layout/tff.gds (the environment variable TFF_OUT names another folder).

## layout/xor.tcl

The EX-OR's layout in Magic Tcl, drawn to match build/netlist/xor.spice, mirror-symmetric
about x = 0. Writes build/layout/xor.gds (the environment variable XOR_OUT names another
folder).

## scripts/calflow.tcl

Bench calflow: the calibration logic through the stock OpenROAD flow on sg13g2_stdcell, then
the routed result timed at each extreme corner alone, with 5 % derates early and late on cells
and nets. Prints route_violations and the worst setup and hold slack (ns) at slow and fast.
Any step that fails, a missing result or an unparsed line stops it with a non-zero exit.

## scripts/calflow_read.tcl

The readers of bench calflow, sourced by scripts/calflow.tcl and tests/calflow_test.tcl: the
router's violation count and one corner's OpenSTA log. Each returns its figures or raises an
error naming what it could not read.

## scripts/model_detune.tcl

The phase model's locked clock phase against detuning at each corner, for the datasheet's plot
(scripts/plots.tcl --model): at the code that bench detune's trim search reached at that
corner and its t_data and t_end, the model with the committed parameters locked to the
whole-chain PRBS7 at detunings from -SPAN to +SPAN MHz in steps of STEP (defaults 150 and 10,
the five corners). It writes "corner detune_mhz phase_ui" lines (the mean clock phase over the
window, UI modulo 2) for each detuning where the model is locked by the window (period error
at most 0.1 %, phase drift under 0.05 UI); a detuning where it is not becomes a comment line.
It exits 1 on a missing or garbled input, a stale parameter file or a model run that fails.

## scripts/model_lockedges.tcl

The phase model's PRBS7 lock edges at each corner, beside bench lockrange's transistor ones
(design review R4, R18): at the code that bench detune's trim search reached there, with the
committed parameters, model_range (edge_search from +-40 MHz towards +-400 MHz in 7 steps,
2.8 MHz; the detune bench's window) from the model's own f_fr. Prints
"CORNER code C: edges LO / HI MHz, half-range H, centre X" a corner.

## scripts/model_params_commit.tcl

Commits one corner's phase model parameters: copies the params.txt that bench model_params
wrote (signoff/model_params.toml, `make model_params`) to model/params/CORNER.txt, under a
header that names its generator. The file carries the fingerprint of what made it
(params_fingerprint, benches/model_params/params.tcl), taken when the block runs started.
Benches model and detune refuse a file whose fingerprint is not that of the project's files
then.

## scripts/model_startphase.tcl

The phase model's start-phase sweep (design review R1: the model sweeps the data's start phase
at every corner). At each corner, at the code that bench detune's trim search reached there,
with the committed parameters (model/params/CORNER.txt, fingerprint checked), the model is
locked to the whole-chain PRBS7 at detunings -40, 0 and +40 MHz (model_lock, as bench detune
runs it), the data start moved over 2 UI in 8 steps. It prints one line a run,
"CORNER DETUNE K locked|unlocked PHASE_MOD1", then per corner and detuning the number locked
and the spread of the locked phase modulo 1 UI, and exits 1 if any run is unlocked or a spread
is 0.05 UI or more.

## scripts/patterns.tcl

Writes the benches' data patterns into tests/cases/ (prbs7.spice, 430 bits of PRBS7 from data
start, and cid31.spice, PRBS7 with a run of 31 identical digits), or into the folder given as
its argument. Each pattern is a subcircuit with a steady logic 0 before data start.

## scripts/plots.tcl

The datasheet's plots, from a sign-off run folder of the macro (signoff/tanlock.toml): PNGs of
800 x 500 pixels, rendered by ImageMagick.

- fr_code.png: the free-running frequency against code, the trim search's readings (bench lock
  at 40 mVpp, coarse readings left out) and the phase model's table (model/params/CORNER.txt)
  at the five corners, with the 4899.5 MHz target.
- lock_transient.png: the clock phase of every rising crossing against time from data start,
  tt, 40 mVpp and 1 Vpp (bench lock), the lock window marked.
- phase_detune.png: the locked mean clock phase (modulo 1 UI) against detuning, five corners
  (bench detune at its detunings, bench lock at 40 mVpp at bit rate / 2 - f_fr); with
  --model FILE also the model's curves.
- ddj.png: a histogram of the window's crossings against the fitted 1-UI grid, tt, 40 mVpp,
  rising and falling crossings apart.

The measurements are those of benches/lockfig.tcl (scripts/plots_lib.tcl); each lock run's
mean phase, window start and DDJ are checked against its post.log. Arguments: RUN_FOLDER
(default build/signoff/tanlock/spec, with bench folders lock and detune), OUT_FOLDER (default
doc/plots), --model (lines "corner detune_mhz phase_ui": the model's curves in
phase_detune.png), --label (the run's name in the captions), --params (the phase model's
parameter files DIR/CORNER.txt, default model/params). It exits 1 with "plots: ..." on a
missing or garbled input, or without `magick` on PATH.

## scripts/plots_lib.tcl

The procs of scripts/plots.tcl, sourced by it and by tests/plots_test.tcl: readers of a
sign-off run folder's files, the measurements (clock crossings, clock phase, lock window,
deviations from a 1-UI grid, histogram bins, axis scaling) and a small plotter. Every reader
and measurement raises a Tcl error with a clear message on a missing file, an unread line or
too few crossings; plots.tcl turns it into "plots: ..." and exit 1.

## scripts/trimcheck_summary.tcl

The summary of bench trimcheck's runs (`make trimcheck`): one line a corner or sample, from
the figures that each run printed in its run.log (both codes, their difference, both
simulation counts, both readings and mismatch verdicts), then the totals of the simulations.
A run without every figure, or with a garbled one, fails the summary (exit 1, nothing
written). Usage: tclsh scripts/trimcheck_summary.tcl OUT LABEL=RUN_LOG ...

## tests/calflow_test.tcl

Tests of bench calflow's readers (scripts/calflow_read.tcl), on small files written by the
test: known answers, a negative slack, lines in either order, and missing or garbled inputs,
which must fail.

## tests/extract_test.tcl

Short tests of layout/extract.tcl, the merge of Magic's MOS gate fingers: hand-written
netlists in tests/cases/extract/*.spice with known answers, written into a scratch folder
(argument, default build/tests/extract). Prints one line a case and ends with
"N passed, M failed"; exits 1 on any failure.

## tests/lockfig_test.tcl

Short tests of benches/lockfig.tcl: synthetic clocks with known answers, written into a
scratch folder (argument, default build/tests/lockfig). Prints one line a case and ends with
"N passed, M failed"; exits 1 on any failure.

## tests/lockrange_test.tcl

Short tests of bench lockrange's own measurement and search (benches/lockrange.tcl), with no
simulator, a few seconds:

- the bisection on synthetic predicates with known edges, above and below, each side found
  within the resolution, the last locked point never past the edge; the fallback to 0 when
  the inner point does not lock; an outer point that locks, no lock at 0 and a predicate that
  answers neither 0 nor 1 fail;
- the half-range, centre and R18's budget from known edges, a centre shift of either sign;
  edges in the wrong order fail;
- the lock verdict from benches/lockfig.tcl on synthetic clocks: a clock at exactly 2 UI
  locks, one 0.5 % slow and one that slips 0.1 UI do not; a missing or garbled clock file and
  garbled or missing figures fail;
- the ngspice log check and the figure parser: an error line, "nan" and a missing value fail;
- the bench itself with a stand-in ngspice that fails, prints garbage or prints nothing: it
  exits non-zero.

Prints one line a case and ends with "N passed, M failed"; exits 1 on any failure.

## tests/model_fit_test.tcl

Tests of the injection fit of bench model_params (benches/model_params/fit.tcl), known
answers: readings made by the model's own one-UI map from known omega_l and psi must give them
back; the two readings swapped (the detunings' signs crossed) and readings with no stable
solution must fail. A few seconds.

## tests/model_test.tcl

Tests of the phase model and of the calibration benches' scripts, a few seconds: known
answers of model/tanlock_model.sv (tests/model_test.sv: the free-running frequency, the
divider, injection on without data, and lock to 1010 data at half the bit rate); a missing,
garbled or incomplete parameter file stops the model ($fatal); benches/calbench.tcl exits
non-zero, printing no figure, on an RTL that does not compile, and benches/model.tcl without
the sign-off's run folder and corner.

## tests/plots_test.tcl

Short tests of scripts/plots_lib.tcl (the datasheet plots' measurements) and of
scripts/plots.tcl end to end: synthetic signals with known answers, garbled and missing
inputs, and the small synthetic run folder tests/cases/plots/run/ plotted into the scratch
folder (argument, default build/tests/plots). Prints one line a case and ends with
"N passed, M failed"; exits 1 on any failure.

## tests/soa_test.tcl

Short tests of benches/soa.tcl: a small synthetic netlist (two instances of a two-level gate,
a follower, an LV pmos, two levels of hierarchy, an .include) and a binary raw file of three
time points with known answers, written into a scratch folder (argument, default
build/tests/soa); then the worst moved to the other instance, and missing or garbled inputs,
which must fail with exit 1 and print no figure. Prints one line a case and ends with
"N passed, M failed"; exits 1 on any failure.

## tests/trim_test.tcl

Short tests of the trim searches (include/trim.spice, the secant search, and
include/trim_binary.spice, the binary one kept as its reference) in ngspice, on a stand-in
clock whose frequency follows a known law of the code (tests/cases/trim/osc.spice): each law's
code, reading, step and simulation count against references computed from the law itself;
rising, curved and non-monotonic laws; the mismatch probe moving with the code; a deck without
the probe; and the summary of `make trimcheck` on known logs. Prints one line a case and ends
with "N passed, M failed, K listed misses"; a listed miss is printed as MISS and does not
fail.
