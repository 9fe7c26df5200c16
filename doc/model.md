# Phase model

The timed SystemVerilog phase model of Tanlock (Tanlock specification, Requirements; Tanlock
architecture, section Injection and locking) is model/tanlock_model.sv. It runs in Icarus as
the oscillator and divider of the calibration benches (calbench, model) and beside the
transistors in bench detune (row model_match). Its parameters come from block runs at each
corner made in the same sign-off run (benches/model_params.tcl; `make model_params` keeps a
record under model/params).
Its lock edges lie wider than the transistors' on the low side (section Lock edges;
signoff/pending, model_lockedge).

## The equation and its phase variable
phi is the clock phase in radians, 2 pi per clock period, that is per 2 UI: the phase in UI
is phi / pi. The Adler equation of a divide-by-two injection lock then reads

    d phi / dt = 2 pi (f_fr - f_b / 2) - omega_L * s(t) * sin(2 phi)

with f_fr the free-running frequency, f_b the bit rate, s(t) the EX-OR pulse density
(64/127 on average for PRBS7) and omega_L the injection strength from block runs. The
sin(2 phi) term has two stable states 1 UI apart (phi and phi + pi), the two lock states of
a divide-by-two lock (R5), while the detuning term keeps phi a clock phase.
(Second review of the plan, case 2: sin(phi) with phi as clock phase gives one state per
2 UI and twice the static phase; calling 2 pi one UI instead halves the drift through
consecutive identical digits, so the cid row would pass with twice the allowed frequency
error.)

## Checks it must carry
- With s = 0, its drift over 31 identical digits equals 31 x (f_fr - f_b/2) / 4899.5 MHz in
  UI (with the detuning in MHz): 18 MHz gives 0.114 UI.
- Model parameters come from block runs, never fitted to the run they are judged on.
- Its phase is compared with transistors modulo 1 UI (specification, Definitions).

## What model/tanlock_model.sv computes
Ports: code[6:0], injen, din in; ck (the clock, 1 in the first half of each 2 pi) and ckdiv
(ck / 32) out. Its equation, with phi the clock phase as above:

    d phi / dt = 2 pi (f_fr(code) + shift * s(t)) - omega_L * s(t) * sin(2 phi - psi)

The shift term: a pulse moves the injection tail from the slave's read tail to the master's,
so the frequency differs while s = 1; averaged over PRBS7 it moves the locking range's centre
off f_fr by shift times the pulse density (design review R18), while through identical
digits (s = 0) the clock runs at f_fr, the state that calibration measured.

s(t) = 1 for pulse_ps after each din transition delayed by latency_ps, while injen = 1.
While s = 0, phi is linear in time, so the model waits straight to the next half-period
boundary; while s = 1 it steps phi by 1 ps (forward Euler). A code step takes effect at the
next half period (injection off), about 0.1 ns, against the 104 ns that the calibration
waits after each step.

Parameters come from a file (+params=FILE), one "KEY VALUE" a line: fr CODE MHZ (codes 0
and 127 at least, linear between listed codes), omega_l (1e9 rad/s), psi_rad, latency_ps,
pulse_ps, shift_mhz. A missing file, an unparsed line, an unknown key or no fr at code 0 or
127 stops it; so does a data transition with injection on while an injection key is
missing.

## Parameters from block runs (benches/model_params.tcl)
Every figure of the model's rows comes from block runs made in the same sign-off run, at the
run's corner, on the netlists that the sign-off gives that run (the drawn T-F/F and EX-OR
extracted, the other leaves' schematics):
- bench `model` (every corner) runs benches/model_params.tcl on `$SIGNOFF_HEADER` and
  `$SIGNOFF_NETLIST` (its entry's `cell` lists tff, xor, bias, inbuf, delay and dac), then
  the model;
- bench `detune`'s post script (benches/detunefig.tcl) runs it with `-code C -fr F` at the
  code C that the transistor run's trim search reached, on the run folder's own corner lines
  (run.sp before its cells) and cells.spice; f_fr at C is F, the run's own trim reading, so
  its block runs are those of omega_l, psi, latency, pulse width and shift alone.
No row reads a committed parameter file. `make -j5 model_params` and `make model_params_temp`
run the same block runs outside the sign-off (signoff/model_params.toml) and commit them as
model/params/CORNER.txt and model/params/temp/tt_T.txt with the fingerprint of what made
them: the datasheet's record and the input of the plots' sweeps (scripts/model_detune.tcl,
model_lockedges.tcl, model_startphase.tcl, templock_full.tcl), which refuse a file whose
fingerprint is not that of the project's files.

The block runs, all transients trapezoidal at 2 ps at most (the whole-macro lock runs use
trapezoidal at 3 ps; at tt this reads f_fr within 0.15 MHz, omega_l within 0.1 % and psi
within 2 mrad of the sign-off's gear method at 1 ps, at 0.6 of the cost):
- the DAC's currents: one DC sweep of the DAC alone over the 128 codes (each bit a B-source
  of a swept code voltage), each tail held at the level where the T-F/F holds it. Every
  T-F/F copy below runs on ideal tails carrying the DAC's currents at its code, so a slip in
  the DAC reaches the model.
- f_fr: the T-F/F at codes 0, 32, 64, 96 and 127 with the EX-OR output at rest (ideal
  levels), 8 cycles after 2 ns; the table at every code is f_fr against the read tail's
  current, linear between those five, at each code's current from the sweep.
- the EX-OR's own latency and pulse width, for the fit below: ideal data edge (the EX-OR's
  undelayed input) to the rising zero crossing of E = OUTP - OUTN, and the pulse's width at
  the zero crossing, the delayed copy an ideal 51 ps (deck inject), at the code cs nearest
  4899.5 MHz.
- latency_ps and pulse_ps of the parameter file, the macro's: the input buffer, the delay
  cell and the EX-OR as spice/tanlock.spice wires them, the EX-OR driving the T-F/F at cs,
  from the whole-chain benches' PRBS7 source at 40 mVpp (50 ohm a side): each data
  transition's centre at the source to its pulse's rising zero crossing, and the pulse's
  width, averaged over the transitions from 4 to 36 UI after data start (deck front;
  front_pulses in benches/model_params/params.tcl). This is the reference of the clock
  phase (t_data at the pins), so the model's clock phase and the transistors' are read alike.
- shift_mhz: the T-F/F at cs with the EX-OR held in its pulse state, less at rest.
- omega_l, psi_rad: the locked clock phase with 1010 data at the clock 30 MHz above and below
  the centre fr(cs) + shift x pulse x bit rate, over the last 32 clock cycles of a 10 ns run
  (40 ns moved omega_l by 0.15 % and psi by 2 mrad at tt). With the pulse middle's phase
  phi_m = phi + 2 pi f_c (latency + pulse / 2) and <s> = pulse x bit rate, the averaged
  equation 2 pi (fr + shift <s> - f_b / 2) = omega_l <s> g sin(2 phi_m - psi), g = sin(w) /
  w, w = 2 pi f_c pulse, gives a first fit from the gap between the two locked phases; it is
  refined by Newton's method on the model's own equation over one UI
  (benches/model_params/fit.tcl; tests/model_fit_test.tcl gives back known omega_l and psi
  from readings made by that map, and fails on swapped readings). `make model_params` adds a
  third locked run at +90 MHz, outside the fit, and the model's phase there against it.
The phase of these runs is the clock phase in radians at the ideal data edge, 0 at the rising
zero crossing of CKP - CKN, modulo pi. The self-check runs the model with the block's own
latency and pulse width (params_block.txt in the run folder).

Options of benches/model_params.tcl (the sign-off runs it with none): `-code C` (block runs at
code C alone: a table deck there, then inject, front and lock at C; a flat table), `-fr F`
(with -code: f_fr given, no table deck), `-inject 0` (the table deck alone), `-check 0` (no
third locked run), `-temp T` (every deck at T C), `-header`, `-netlist`, `-out`, `-corner`.
A failed simulation, a missing measure, an unparsed value, a run that is not locked by its
window or no solution for omega_l exits non-zero.

Parameters of `make model_params` (2026-12-23, drawn common-centroid core; the code cs nearest
the target is the code the transistors' trim search reaches at every corner):

| corner | f(0) / f(127) MHz | cs | latency / pulse from the pins (ps) | shift (MHz) | omega_l (1e9 rad/s) |
|---|---|---|---|---|---|
| tt | 3447.8 / 6593.8 | 65 | 47.21 / 47.49 | -5.78 | 11.58 |
| ss_cold | 2849.7 / 5791.1 | 94 | 52.65 / 55.22 | -5.87 | 12.27 |
| ss_hot | 2905.9 / 5311.0 | 108 | 56.91 / 56.95 | -2.65 | 8.55 |
| ff_cold | 4139.8 / 8259.7 | 28 | 38.77 / 38.87 | -9.07 | 13.97 |
| ff_hot | 4178.5 / 7455.0 | 32 | 42.89 / 40.68 | -4.96 | 10.17 |

## Against transistors: bench detune (row model_match)
benches/detunefig.tcl, bench detune's post script, prints the transistor run's lock figures
(benches/lockfig.tcl), then makes its own block runs at the run's code (section above:
`-code C -fr F`, F the run's trim reading, on the run folder's corner lines and cells), and
runs the model with them at the same code and detuning against that f_fr: bit rate
2 (f_fr + detune), the same PRBS7 transitions (tests/cases/prbs7.spice) from the same
t_data, to the same t_end. Nothing in it is fitted to the run it is judged on. The model's
clock edges are written as a clock waveform and read by lockfig.tcl with the model's UI, so
both mean phases come from one measurement (model_against in
benches/model_params/modelrun.tcl). model_err_ui is their difference taken modulo 1 UI. A
model that is not locked by the window prints no model_err_ui (the row then fails); a run
folder without run.sp, without the corner's lines (.lib and one .temp) before its cells, or
whose block runs fail, fails the post script. Sign-off run 14 (commit c32bd16):
0.0146-0.0267 UI at the ten corner and detuning pairs (tt 0.0267 / 0.0204 UI at -40 / +40
MHz); the block runs took 59-88 core-seconds a run.
scripts/model_detune.tcl sweeps the model over -150..+150 MHz for the datasheet's plot
(doc/plots/phase_detune.png), with the committed parameters.

## Lock edges (make model_lockedges, against bench lockrange)
scripts/model_lockedges.tcl finds the model's PRBS7 lock edges (model_range: edge_search
from +-40 MHz towards +-400 MHz in 7 steps, 2.8 MHz, the detune bench's window) at the codes
of sign-off run 6's detune runs; bench lockrange (make lockrange) finds the transistors' with
the front end driving the T-F/F with ideal tails at the code nearest the target (2026-12-22):

| corner | model: edges (MHz), half-range, centre | transistors: edges, half-range, centre |
|---|---|---|
| tt | -175.0 / +135.6, 155.3, -19.7 (code 50) | -146.9 / +135.6, 141.3, -5.6 (code 49) |
| ss_cold | -183.4 / +124.4, 153.9, -29.5 (85) | -146.9 / +130.0, 138.4, -8.4 (85) |
| ss_hot | -132.8 / +101.9, 117.3, -15.5 (97) | -113.1 / +101.9, 107.5, -5.6 (96) |
| ff_cold | -189.1 / +152.5, 170.8, -18.3 (14) | -158.1 / +158.1, 158.1, 0.0 (12) |
| ff_hot | -160.9 / +132.8, 146.9, -14.1 (10) | -141.3 / +135.6, 138.4, -2.8 (11) |

The upper edges agree within 0-6 MHz; the model's lower edge lies 20-37 MHz further out, so
it reads the centre 10-21 MHz low and the half-range 10-16 MHz wide. The cause is not
isolated (one mean latency and pulse width for every data pattern; the pulse's shape
averaged into omega_L and psi). model_match at +-40 MHz is met regardless; the temperature
stretch, which reads the model's range, is that much optimistic (signoff/pending,
model_lockedge).

## Temperature stretch (bench model at tt, row templock_stretch)
Bench model, at tt, keeps the code that its calibration reached at 27 C and makes block runs
at that code at 0 and 85 C (`-code C -temp T`) and the table deck at that code at 27 C
(`-inject 0`; the injection parameters at 27 C are the corner's own). Every parameter is
taken linear in temperature between the three (temp_interp), and at 0, 5, ... 85 C the
model's lock edges (model_range) and f_fr give templock_margin_mhz, the least of (half-range
- |f_fr - 4899.5 MHz|). The bench prints also templock_edge_margin_mhz, the fixed bit rate's
detuning from f_fr against the nearer edge, which counts the centre shift. The interpolation
is checked against the full sweep once: `make model_params_temp` (block runs every 5 C,
committed under model/params/temp) and `make templock_full` (scripts/templock_full.tcl, the
same margin from those 18 files at code 65) gave 35.9 MHz at 85 C (2026-12-23), against
35.0 MHz from the three temperatures in sign-off run 14 (code 65, least at 85 C, where f_fr
is 4774.9 MHz, 124.6 MHz low, and the half-range 159.5 MHz; 11.0 MHz from the fixed bit
rate's detuning to the nearer edge). With the model's lower edges 20-37 MHz further out than the
transistors' (section above), the transistors' margin would be smaller by about that much
(signoff/pending, model_lockedge).

## Calibration and identical digits in the model (bench model)
cal.sv calibrates the model (injection off), then PRBS7 at 9.799 Gb/s for 400 bits, a
transition and 31 identical digits. The clock phase of a rising edge is its place on the bit
grid in UI, modulo 1 UI; the locked phase is the circular mean over the last 64 bits before
the run (every edge within 0.02 UI of it, or the run counts as not locked); the phase at the
run's end is extrapolated from the last two edges in it. cid_drift_ui is the difference.

## Frequency tables for the calibration bench
tests/cases/ftable_CORNER.txt, written by scripts/ftables.tcl: a quadratic in code through
f(0), the trim search's code reached at 4899.5 MHz, and f(127), from whole-macro runs on the
drawn common-centroid core (sign-off run 13: codes 65, 94, 108, 28, 32), and two edge tables
with the target at code 0 and at 127.

## Its tests (tests/model_test.tcl, tests/model_params_test.tcl, in `make unit`)
Known answers with f_fr = 4919.5 MHz at every code: the clock at 4919.5 MHz and ckdiv at
153.734 MHz with injection off; 4919.5 MHz with injection on and no data (s = 0); locked at
4899.5 MHz to 1010 data at 9.799 Gb/s (omega_L 2e9 rad/s, 50 ps pulses); then, the data
stopped, a drift of -31 x 20 / 4899.5 = -0.1266 UI over 31 bits (read -0.1265). With sin(phi) in
place of sin(2 phi) the last reads 4917.7 MHz and fails (a copy patched by hand,
2026-12-22). Five bad parameter files must each stop the model.
tests/model_params_test.tcl: fr_interp, the PRBS7 transitions read from the source file, the
EX-OR pulses' latency and width from a synthetic waveform of known pulses (unequal ones first
and last), a stray or missing pulse; the fingerprint against a copy, a comment line, a
device change and a missing netlist; the commit script on a current and a stale file; the
model against synthetic transistor runs whose clock sits 0, +-0.2, 0.7, 1.0 and 1.45 UI from
the model's locked phase (errors 0, 0.2, 0.3, 0 and 0.45), the modulo-1 distance in both
orders; detunefig's failures on a lost mismatch sample, no detuning, a garbled
lock_par.txt, no run.sp, no corner lines, two .temp lines and block runs that fail;
benches/model_params.tcl's options, each bad one refused before any simulation; temp_interp
at known points, with the points given in another order, outside the span, with one point, a
table in place of one entry and a missing key; a flat parameter file read back.
