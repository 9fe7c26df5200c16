# Phase model

The timed SystemVerilog phase model of Tanlock (Tanlock specification, Requirements; Tanlock
architecture, section Injection and locking) is model/tanlock_model.sv. It runs in Icarus as
the oscillator and divider of the calibration benches (calbench, model). Built so far: the
free-running part with per-corner frequency tables, and the injection term; not built: its
injection parameters from block runs (signoff/pending: model, R1_lockrange, R4_centre,
R5_latency), and so the rows cid, model_match and templock_stretch.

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

Frequency tables (tests/cases/ftable_CORNER.txt, written by scripts/ftables.tcl): a
quadratic in code through f(0), the trim search's code reached at 4899.5 MHz, and f(127),
from whole-macro runs on the schematic core (the script names each reading's run).

## Its tests (tests/model_test.tcl, in `make unit`)
Known answers with f_fr = 4919.5 MHz at every code: the clock at 4919.5 MHz and ckdiv at
153.734 MHz with injection off; 4919.5 MHz with injection on and no data (s = 0); locked at
4899.5 MHz to 1010 data at 9.799 Gb/s (omega_L 2e9 rad/s, 50 ps pulses). With sin(phi) in
place of sin(2 phi) the last reads 4917.7 MHz and fails (a copy patched by hand,
2026-12-22). Five bad parameter files must each stop the model.
