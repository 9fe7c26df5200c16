# Phase model

The timed SystemVerilog phase model of Tanlock (Tanlock specification, Requirements; Tanlock
architecture, section Injection and locking) is model/tanlock_model.sv. It runs in Icarus as
the oscillator and divider of the calibration benches (calbench, model). Its parameters come
from block runs at each corner (benches/model_params.tcl, inside bench model). Not built: the
detune bench's comparison with transistors (row model_match), the temperature stretch, and a
centre shift measured from PRBS7 lock edges (signoff/pending).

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

## Parameters from block runs (bench model, benches/model_params.tcl)
At each corner, on the corner's models and netlists, in five short ngspice transients:
- f_fr: the T-F/F with ideal tails set by the DAC's share law, EX-OR output at rest, at codes
  0, 32, 64, 96 and 127 (16 cycles after 2 ns), plus the code cs nearest 4899.5 MHz measured
  with the EX-OR cell at rest; linear between them.
- latency_ps: ideal data edge (the EX-OR's undelayed input) to the rising zero crossing of
  the EX-OR output; pulse_ps: its width at the zero crossing (the input buffer's delay is not
  in it; the delayed copy is an ideal 51 ps).
- shift_mhz: the T-F/F at cs with the EX-OR held in its pulse state, less at rest. It reads
  -0.07 to -0.41 MHz: the pulse only moves TINJ between two like latches. A centre shift of
  the PRBS7 locking range that comes from the dynamics is not measured (R4, R18; pending).
- omega_l, psi_rad: the locked clock phase with 1010 data at the clock 30 MHz above and below
  the centre: a first fit from the averaged equation, refined by Newton's method on the
  model's own equation over one UI (benches/model_params/fit.tcl; tests/model_fit_test.tcl
  gives back known omega_l and psi from readings made by that map, and fails on swapped
  readings). A third run at +90 MHz, outside the fit, checks it: the
  model lands within 0.013 rad of the transistors there (five corners, 2026-12-22).
The phase of these runs is the clock phase in radians at the ideal data edge, 0 at the rising
zero crossing of CKP - CKN, modulo pi.

## Calibration and identical digits in the model (bench model)
cal.sv calibrates the model (injection off), then PRBS7 at 9.799 Gb/s for 400 bits, a
transition and 31 identical digits. The clock phase of a rising edge is its place on the bit
grid in UI, modulo 1 UI; the locked phase is the circular mean over the last 64 bits before
the run (every edge within 0.02 UI of it, or the run counts as not locked); the phase at the
run's end is extrapolated from the last two edges in it. cid_drift_ui is the difference.

## Frequency tables for the calibration bench
tests/cases/ftable_CORNER.txt, written by scripts/ftables.tcl: a quadratic in code through
f(0), the trim search's code reached at 4899.5 MHz, and f(127), from whole-macro runs on the
schematic core (sign-off run 4), and two edge tables with the target at code 0 and at 127.

## Its tests (tests/model_test.tcl, in `make unit`)
Known answers with f_fr = 4919.5 MHz at every code: the clock at 4919.5 MHz and ckdiv at
153.734 MHz with injection off; 4919.5 MHz with injection on and no data (s = 0); locked at
4899.5 MHz to 1010 data at 9.799 Gb/s (omega_L 2e9 rad/s, 50 ps pulses); then, the data
stopped, a drift of -31 x 20 / 4899.5 = -0.1266 UI over 31 bits (read -0.1265). With sin(phi) in
place of sin(2 phi) the last reads 4917.7 MHz and fails (a copy patched by hand,
2026-12-22). Five bad parameter files must each stop the model.
