# Tanlock: record of runs

The record behind README's results: comparisons, sweeps outside the sign-off, and the cost
of earlier sign-off runs. Each figure names the run that made it; a run recorded before
2026-12-23 predates the common-centroid core and the AC-coupled clock pins unless it says
otherwise.

## Sign-off run 16: the cost of CI with bench injstep
Clean-clone `bash .ci/run` of commit bc954dc (2026-12-24, empty HOME, CI=true): exit 0, 23 min
22 s on 8 cores, 150.3 core-minutes (8940.2 s user, 74.9 s system); tff and xor SIGNOFF PASS,
tanlock SIGNOFF OPEN on freerun_step alone; the three planted faults of signoff/tanlock.toml
caught (loop_stability 30.7 deg, cal_bench 21, cal_code 62 LSB). Against runs 14 and 15 (346
and 348.5 core-minutes for the decks before bench injstep, on the same kind of machine a day
earlier) the machine ran about 2.3 times as fast.

## INJEN's edge: make injstep (2026-12-24)
Bench injstep (rows injstep_period, injstep_phase): the lock bench from the operating point at
INJEN = 0, INJEN rising from 0 to VDDD in 60 ps at data start (lead 0) or 5 ns before it
(lead 5 ns), 40 mVpp, at the code that the trim search reaches; `make -j4 injstep`, the EX-OR's
tails on VBX (4 x the VBN diode's current). lock_after_inj_ns: from the edge until the clock
lies within 0.1 UI of the window's mean phase for good (0: already there at the edge).

| corner | code | lead | period error | phase drift | DDJ | lock after the edge | VBN / VBX dip |
|---|---|---|---|---|---|---|---|
| tt | 65 | 0 / 5 ns | 0.01038 / 0.01030 % | 0.00041 / 0.00042 UI | 1.260 / 1.259 ps | 1.028 / 3.375 ns | 1.36 / 45.1 mV; 0.86 / 45.1 |
| ss_cold | 94 | 0 / 5 ns | 0.00921 / 0.00734 | 0.00103 / 0.00043 | 1.720 / 1.723 | 0 / 5.817 | 1.34 / 33.5; 0.81 / 33.5 |
| ss_hot | 108 | 0 / 5 ns | 0.00026 / 0.00055 | 0.00116 / 0.00069 | 1.830 / 1.828 | 1.657 / 2.168 | 1.58 / 37.2; 0.89 / 37.2 |
| ff_cold | 28 | 0 / 5 ns | 0.00806 / 0.00804 | 0.00086 / 0.00080 | 0.929 / 0.929 | 2.028 / 6.010 | 1.45 / 48.1; 1.07 / 48.1 |
| ff_hot | 32 | 0 / 5 ns | 0.00584 / 0.00586 | 0.00075 / 0.00079 | 1.018 / 1.018 | 2.239 / 6.625 | 1.35 / 38.0; 0.74 / 38.0 |

The dips are each line's fall over the 20 ns after the edge, data start included. With PRBS7
already running when INJEN rises (data through calibration; inj_lead = -5 ns, the edge 5 ns
after data start, `signoff sim ... injstep --at inj_lead=-5e-9`, no row, 2026-12-24): tt
0.01108 % and 0.00015 UI, in the band from the edge on (0 ns); ss_hot 0.0026 % and 0.00253 UI,
1.961 ns after the edge. The other corners and longer runs of data before the edge were not
run.

## Power-up of the bias cell and the DAC: bench powerup (2026-12-24)
`signoff sim signoff/tanlock.toml powerup --corner C` at each corner: VCC, VDDD and IREF from 0
in 1 ns, code 64, the DAC's outputs at 0.45 V, 10 us. Times from the ramp's end until each line
stays within 1 % (0.1 % for the fine figure) of its value at 10 us; no line moved over the last
2 us.

| corner | VG, 1 % | VBN / VBX, 1 % | tails, 1 % | tails, 0.1 % |
|---|---|---|---|---|
| tt | 1.155 us | 0.012 / 0.008 us | 1.476 us | 2.132 us |
| ss_cold | 0.855 | 0.013 / 0.007 | 1.157 | 1.630 |
| ss_hot | 1.513 | 0.014 / 0.009 | 1.873 | 2.730 |
| ff_cold | 0.936 | 0.010 / 0.007 | 1.223 | 1.754 |
| ff_hot | 1.763 | 0.011 / 0.009 | 2.083 | 3.074 |

The datasheet's wait before en, 10 us, is 3.3 times the slowest fine figure (ff_hot).

## Sign-off run 14: the cost of CI with the model's block runs
Clean-clone `bash .ci/run` of commit c32bd16 (2026-12-23, empty HOME): exit 0, 49 min 30 s on
8 cores, 346 core-minutes (20762.6 s user, 120.7 s system). Per bench, from its run folders
(each run on one core; the time from its command file to its last log): lock 20 runs 9348 s,
detune 10 runs 5034 s (their block runs 59-88 s each, 710 s in all), startup 10 runs 1773 s,
fcover 5 runs 977 s, model 5 runs 776 s (tt 322 s with the stretch's block runs), power 368
s, stability 320 s, calbench 316 s, calflow 303 s; the planted model fault (bench model at
five corners) 548 s. Run 10 had lock at about 3780 s, detune 1980 s, startup 840 s, fcover
540 s for the same decks: every whole-macro run took 1.8-2.5 times as long. fcover at tt,
run alone on the idle machine after CI: 123 s (run 10: 95-120 s with seven others beside it).

## Notes on the sign-off runs
At ff_cold every trim pass still solves its operating point only by source stepping (dynamic
and true gmin stepping fail): signoff/pending, R16_margin.

The drawn core in the macro (design review R19, R23). Magic writes each gate finger as a
device (the EX-OR's 124 MOS fingers, the T-F/F's 30); `layout/extract.tcl` merges each MOS
device's parallel fingers into one instance (13 and 5), each finger's drain and source areas
summed on its own node, keeps every npn13G2 as its own instance (the kit draws HBT mismatch
once an instance) and leaves out the shorted dummies; the sign-off matches it against the
schematic and checks that it keeps at least half of Magic's capacitance. On the common-centroid
core, bench fcover reads f(0) 2843.9-4179.7 MHz and f(127) 5310.8-8262.0 MHz over the five corners
(sign-off run 13). The comparison below, of the merged netlist against Magic's own
extraction, was made on the core before the common-centroid redraw (commit 07704c4) and was not
repeated: free-running frequency, injection off (bench fcover; the rows read codes 0 and 127):

| corner | code 0 | code 64 | code 127 | source |
|---|---|---|---|---|
| tt | 3609.1 MHz | 4983.9 | 6482.8 | sign-off run 10, merged |
| ss_cold | 2975.0 | 4226.6 | 5620.7 | sign-off run 10, merged |
| ss_hot | 3040.9 | 4082.7 | 5154.3 | sign-off run 10, merged |
| ff_cold | 4335.2 | 6142.8 | 8230.9 | sign-off run 10, merged |
| ff_hot | 4415.7 | 5882.7 | 7440.4 | sign-off run 10, merged |
| tt | 3609.8 | 4984.4 | 6482.1 | Magic's own extraction (`-D pex=`) |
| ss_hot | 3041.3 | 4082.9 | 5154.0 | Magic's own extraction (`-D pex=`) |

Both fcover rows are met at every corner on the drawn core (on the schematic core code 0 read
4516.3 and 4664.0 MHz at ff_cold and ff_hot, over 4488: the schematic T-F/F runs about 4 %
above its layout, whose wiring its MIMs are sized for). One lock run at 40 mVpp on each
extraction (`signoff sim signoff/tanlock.toml lock --corner C --at vin_pp=0.04`, with and
without `-D pex=`, 2026-12-23, before the lock transient's change of method below, so at the
gear method, 2 ps):

| corner, extraction | code | f_fr (MHz) | step (MHz) | period error (%) | drift (UI) | DDJ (ps) | swing (mV) | CKDIV (MHz) | core-seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt, merged | 60 | 4892.1 | 22.84 | 0.00588 | 0.00195 | 1.345 | 226.8 | 153.11 | 199 |
| tt, Magic's | 60 | 4892.5 | 22.84 | 0.00618 | 0.00193 | 1.341 | 229.5 | 153.11 | 376 |
| ss_hot, merged | 112 | 4902.8 | 17.18 | 0.00205 | 0.00173 | 1.368 | 142.3 | 153.12 | 254 |
| ss_hot, Magic's | 112 | 4902.6 | 17.18 | 0.00206 | 0.00174 | 1.382 | 144.2 | 153.06 | 348 |

Sigma of the untrimmed frequency (R11), 10 mismatch samples at tt (`signoff sim
signoff/tanlock.toml fcover --corner tt --samples 10`, 2026-12-22, schematic core, first
share law): 111 MHz (2.8 %) at code 0 and 91 MHz (1.45 %) at code 127. The T-F/F alone
with ideal tails (bench `tff_fr`, 10 samples, three T-F/Fs a sample) gives 1.0-1.15 %; the
rest comes from outside the T-F/F and is not isolated yet (pending, sigma_cut).

The drawn T-F/F and EX-OR alone (signoff/tff.toml, signoff/xor.toml; sign-off run 13): DRC
clean (KLayout, one thread), LVS matched, extracted with capacitance only (the merged netlist
of `make pex`; wiring 324.8 and 398.9 fF, areas 6679.9 and 7547.1 um2), and their own rows met
at five corners: the T-F/F's free-running frequency with ideal tails at code 0 2873.9-4153.6
MHz (the fastest at ff_cold) and at code 127 5349.8-8228.3 MHz (the slowest at ss_hot): 4.8995
GHz inside with 746 and 450 MHz to spare; the EX-OR's pulse asymmetry 0.54-1.19 ps against 2
ps and widths 42.14-45.91 ps, read 25 ns after its supplies ramp up (the npn13G2's thermal
time constant is about 5 ns: doc/failures.md). The first extraction of the T-F/F ran 4.3-5.3 %
slow (11.4-11.6 fF of wiring per timing node), so its timing MIMs went from 10.75 to 10.4 um;
the common-centroid redraw added two units a pair device and about 24 fF of wiring per timing
node, and they went to 9.9 um (R14, R20). Layouts: doc/tff_layout.png, doc/xor_layout.png.

![T-F/F layout](doc/tff_layout.png)

Safe operation (bench `soa`, `make soa`, whole macro, PRBS7 at 1 Vpp, codes 0 and 127, five
corners, 2026-12-22, schematic core, on the DAC before its share change; not rerun on the drawn core; no row of the specification reads
it): base-collector forward bias at most 0.283 V; LV MOS at most 1.337 V (ff_cold, the
divider's output inverter, against 1.32 V); least two-level tail 0.513 V at ss_cold (R6:
0.30 V); npn Vce up to 1.848 V in the delay cell (against 1.6 V); T-F/F static swing
236.7-296.3 mV, the latch carrying the injection tail over 280 mV at tt, ss_cold, ss_hot.
The misses are on signoff/pending.

DAC (bench `dacout`, five corners, 2026-12-22, before the share change): output current at
0.25 V within 0.52-1.50 % of that at 0.8 V (R10: 2 %); latch total 0.996-1.061 mA after the
copy's cascode (was 0.905-1.202 mA); TINJ 0.0996-0.1060 mA. Loop stability on the final DAC:
sign-off run 13 (README, Results).

## Clock duty error under mismatch (design review R22) and common-centroid pairs (R20)

Bench lock prints `duty_err_ps` beside `ddj_rms_ps`: half the difference between the mean
offsets of the rising and of the falling clock crossings from the fitted 1-UI grid. On the
drawn core of commit a178707, ten mismatch samples at ss_hot (seed 1001, a draw that CI's rows
do not make) read DDJ 1.91-9.92 ps, six over 5 ps, with duty errors from -6.76 to +9.79 ps:
static offsets of the T-F/F against a clock crossing at about 2.2 mV/ps. Mismatch kept in one
group at a time over the same seeds put 3.80 ps rms on the T-F/F's pairs, 3.39 on its
followers, 0.59 on its loads and MIMs and 0.02 on every other leaf (doc/failures.md). Two
units a device can take off at most a factor of the square root of 2, so the clock pins are
now AC-coupled (`cells/ckac.sch`: 400 fF in series, 5 kohm to the mean of the followers'
outputs): no static offset reaches the crossings, and no feedback loop is added. The pins
carry about 0.89 of the followers' swing.

`make lock_mc` (bench lock at 40 mVpp, ten samples of seed 1001 and the nominal run at each
corner, on the common-centroid drawn core with the AC-coupled pins; 2026-12-23, 73
core-minutes):

| sample | tt: code, DDJ (ps), duty error (ps) | ss_hot: code, DDJ (ps), duty error (ps) |
|---|---|---|
| nominal | 65, 1.257, +0.007 | 108, 1.830, +0.014 |
| 1 | 65, 1.855, +0.211 | 107, 2.452, +0.222 |
| 2 | 66, 1.650, +0.123 | 111, 1.968, +0.141 |
| 3 | 69, 1.775, +0.149 | 111, 2.415, +0.126 |
| 4 | 67, 1.706, +0.195 | 109, 2.355, +0.126 |
| 5 | 65, 1.751, +0.207 | 107, 2.035, +0.179 |
| 6 | 69, 1.394, -0.008 | 111, 2.026, -0.009 |
| 7 | 66, 1.437, +0.047 | 108, 2.132, +0.099 |
| 8 | 64, 1.245, -0.103 | 107, 1.924, -0.082 |
| 9 | 65, 2.135, +0.017 | 108, 2.555, +0.058 |
| 10 | 62, 1.379, +0.026 | 106, 2.052, -0.035 |

Every sample is within 3.5 ps (largest 2.555 ps at ss_hot) and every duty error within 0.23 ps.

Every device of the T-F/F's read, hold and injection pairs and of its four followers, and of
the EX-OR's quad and lower pair, is now two npn13G2 units, and both layouts place each pair on
one centroid (unit positions: doc/design_review.rst). The timing MIMs went from 10.4 to 9.9 um
a side for the added junction and wiring capacitance (about 24 fF of wiring per timing node,
against 11.5 fF before): the T-F/F alone with ideal tails, extracted, runs 3450.2 / 4887.9 /
6597.4 MHz at codes 0 / 64 / 127 at tt (bench tff_fr), and bench lock reaches code 65 there.
The EX-OR's longer wiring shortened its pulses to 42.14-45.10 ps over the five corners and the
crossing corners (row floor 40.8 ps). `make lockrange-ss_hot` on this core: PRBS7 half-range
137.0 MHz, centre -12.7 MHz, R18's budget 31.7 MHz (107.5, -5.6 and 16.3 MHz on the schematic).

## Calibration logic and phase model

`rtl/cal.sv` (ports clk_ref, rst_n, en, ckdiv, code[6:0], injen, busy, done) holds injection
off and searches the code from the MSB: each trial sets a bit, waits 16 REFCLK cycles
(104.5 ns; the settle bench's codes settle within 0.006 MHz after 100 ns), counts both
CKDIV edges over 768 REFCLK cycles in CKDIV's own domain, and keeps the bit if the count is
at most 2 x 768 (the frequency rises with the code). The count crosses into REFCLK's domain
by a request/acknowledge handshake through two-stage synchronisers. After the LSB it measures
the neighbour of the last code and keeps the nearer one, then sets injen and done: eight
measurements, 41.6 us. If CKDIV never toggles, each count times out after 64 cycles and
reads 0, so every bit is kept and the search ends at code 127 with done. If en falls during
the search, it stops: the code stays on the DAC, injen = 1, busy = done = 0. rst_n
(asynchronous) gives code 64, injen = 0, busy = done = 0. A new search starts on a rising en.

The phase model (`model/tanlock_model.sv`, doc/model.md) stands in for the oscillator and
divider, and runs beside the transistors in bench `detune` (row model_match). In bench `calbench` it runs frequency tables (`tests/cases/ftable_*.txt`, from
`scripts/ftables.tcl`): quadratics through whole-macro readings at each corner (f at codes 0
and 127, bench fcover, and the code that the trim search reached at 4899.5 MHz). In bench
`model` and `detune` it takes every parameter from block runs at the corner
(`benches/model_params.tcl`, run by `make -j5 model_params` and committed as
model/params/CORNER.txt with the fingerprint of the netlists and scripts that made it, which
both benches check: the T-F/F with ideal tails at five codes, the EX-OR driving it for shift,
the front end from the data pins for latency and pulse width, and two locked runs with 1010
data for the injection strength and phase; a third locked run, outside the fit, checks it).
The comparison with transistors: doc/model.md, section Against transistors.

Results: bench `model` (sign-off run 13; cal.sv driving the model with the corner's block
runs, one calibration from reset, then PRBS7 and 31 identical digits) ends on the best code
at all five corners in 41.59-41.62 us, and drifts 0.0248-0.0611 UI through the digits (the
most at tt). Its block runs, made on 2026-12-23 from the drawn common-centroid T-F/F and EX-OR
(`make -j5 model_params`): front-end latency 38.6-56.8 ps and pulse 38.9-57.1 ps from the data
pins, omega_l 8.50-13.74e9 rad/s, static shift -8.46 to -2.58 MHz; the
check of the fit against a third locked run (0.013 rad at +-30 and +90 MHz on the schematic
core's parameters) was not read again for these; about 2 core-minutes a corner with the front
end. Bench `calbench` (sign-off run 13, the same as run 4; the self-checking testbench on the five corner tables and the two edge
tables: a full calibration, en falling mid-search, rst_n mid-search and a restart, CKDIV
stuck low) fails no check and leaves no output bit X or Z at any clock edge after reset.
The planted logic fault (tests/faults/cal_keep_rule_slip.patch: the keep rule's comparison
reversed) fails 21 checks over the seven tables and is caught by the cal_bench row (sign-off
run 4; caught again in run 10). Bench `calflow` (sign-off runs 4 and 10, the same figures; the
stock OpenROAD flow on sg13g2_stdcell, CORNERS slow fast, then OpenSTA at each Liberty alone
with 5 % derates early and late; REFCLK 6.531 ns, CKDIV 3.5 ns, asynchronous to each other):
0 violations after detailed routing; setup / hold slack 0.776 / 0.259 ns at slow and
1.386 / 0.110 ns at fast Liberty; 4206 instances with fill and taps on a 200 x 200 um die;
about 4 core-minutes on 2 cores (a run on 2026-12-22 beside other work: 218 s user, 20 s
system, 160 s wall).

## Trim search: cost and accuracy (design review R15, R23)

Every whole-macro deck repeats the trim search (benches/include/trim.spice) before it
measures. Its passes use the trapezoidal method at 2 ps, stop at 5.5 ns, and never simulate
a code twice; a reading keeps the freerun definition's window, 16 cycles from the first
rising crossing after 2 ns. Against the gear method at 1 ps over the same window (whole
macro, injection off, scratch deck under `signoff sim`, 2026-12-22, schematic core, DAC as
of that morning):

| corner, code | gear 1 ps (MHz) | trapezoidal 2 ps (MHz) | difference |
|---|---|---|---|
| ss_cold, 0 | 3350.10 | 3350.10 | 0.00 |
| ss_cold, 64 | 4308.40 | 4308.38 | -0.02 |
| ss_cold, 127 | 5326.08 | 5326.03 | -0.05 |
| ff_cold, 0 | 4777.78 | 4777.81 | +0.03 |
| ff_cold, 64 | 6319.92 | 6319.90 | -0.02 |
| ff_cold, 127 | 8108.46 | 8108.14 | -0.32 |

The review's proposal (1 ns of settling, 8 cycles, a coarser step) reads up to +6.5 MHz
(1 ps) or -16 MHz (gear, 2 ps) off, because the macro's frequency still drifts for
nanoseconds after the start (doc/failures.md).

The search itself no longer bisects. It reads codes 32 and 96 coarsely (the trapezoidal
method at 4 ps, to 3.6 ns, 8 cycles after 1 ns: about half a pass's cost), then steps by the
secant of its two latest readings to 4899.5 MHz, rounded and kept inside the bracket of codes
read normally at or below and above the target (the bracket's midpoint where the two readings
do not rise with code), until the bracket closes on two neighbouring codes; both then hold
16-cycle readings and the nearer to the target is kept, which on a rising f(code) is the
binary search's decision and pair. A coarse reading only aims the secant: it neither moves the
bracket nor counts as the code's reading. A normal search pass may decide on the first 8
cycles (below about 4857 MHz 16 cycles do not fit in 5.5 ns); only 16-cycle readings choose
the code and give the step. The binary search stays as the reference
(benches/include/trim_binary.spice): bench trimcheck runs both on the same corner and mismatch
sample (`make -j2 trimcheck`, 2026-12-23, drawn core, run folders build/work/trimcheck-*,
summary build/trimcheck/summary.txt; 44.7 core-minutes for 15 runs):

| run | code (binary = secant) | simulated passes, binary / secant (coarse + normal) | f_fr at the code (MHz) |
|---|---|---|---|
| tt | 60 | 7 / 2 + 3 | 4892.09 |
| ss_cold | 95 | 7 / 2 + 2 | 4902.65 |
| ss_hot | 112 | 7 / 2 + 2 | 4902.84 |
| ff_cold | 21 | 7 / 2 + 2 | 4888.89 |
| ff_hot | 22 | 7 / 2 + 3 | 4899.64 |
| tt, samples 1-10 (the seeds of the rows with 10 samples) | 63, 62, 59, 65, 64, 65, 65, 58, 61, 62 | 70 / 20 + 23 | 4888.90-4909.90 |

Every run reached the binary search's code and reading, with 65 simulated passes against 105,
30 of them coarse. The same check with codes 32 and 96 read normally (2026-12-23, 45 core-
minutes) had also reached every code in 66 passes; a lock run at tt then took 199
core-seconds against 235 with the binary search.

tests/trim_test.tcl (`make unit`) runs both searches in ngspice on a stand-in clock whose
frequency follows a known law of the code, against references computed from the law: rising,
curved and MSB-step laws, the range's two ends, slow codes (a coarse reading with too few
crossings), the target at a coarsely read code, a moving mismatch probe and the
12-simulation limit. One law puts two codes at a tie to 0.01 MHz, where the deck's binary
search and the reference keep different codes: a listed miss (tie96), printed, not failed.

The lock transient (45.2 ns, about two thirds of every lock, detune and power run) now runs
by the trapezoidal method at a 3 ps maximum step instead of the gear method at 2 ps. Against
the gear method at 1 ps, lock at 40 mVpp on the drawn core (direct ngspice runs of the decks
of the clean-clone run of commit e5266ae, 2026-12-23):

| corner, method and maximum step | period error (%) | drift (UI) | DDJ (ps) | core-seconds (whole run, with the trim) |
|---|---|---|---|---|
| tt, gear 1 ps (reference) | 0.00670 | 0.00199 | 1.2776 | 331 |
| tt, gear 2 ps (before) | 0.00588 | 0.00195 | 1.3445 | 228 |
| tt, trapezoidal 2 ps | 0.00670 | 0.00199 | 1.2780 | 209 |
| tt, trapezoidal 3 ps (now) | 0.00635 | 0.00197 | 1.3058 | 183 |
| tt, trapezoidal 4 ps | 0.01359 | 0.00092 | 1.3470 (the other lock state) | 173 |
| ff_cold, gear 1 ps (reference) | 0.01029 | 0.00124 | 0.9885 | 353 |
| ff_cold, gear 2 ps (before; the clean-clone run's own) | 0.01051 | 0.00118 | 1.0169 | |
| ff_cold, trapezoidal 3 ps (now) | 0.01039 | 0.00117 | 0.9986 | 212 |

The core-seconds are single runs with two to four others beside them, so they compare only
roughly.

CI: sign-off run 13 (commit 517225c, the common-centroid core with the AC-coupled pins, clean
clone, empty HOME) took 20 min 15 s on 8 cores and **130.8 core-minutes** (7776.8 s user, 70.8 s
system), within 140. Before it, `bash .ci/run` on a clean clone (sign-off run 10, commit 07704c4, empty HOME, the machine
otherwise idle) took 22 min 7 s on 8 cores and **142.8 core-minutes** (8492.5 s user, 73.8 s
system): within the budget of 200, over the 130 that would leave room for the model's block
runs in CI. From its run folders (one core each, at CI's full
load): lock 20 runs of 171-216 s, 63 min in all; detune 10 runs of 181-239 s, 33; startup 10
runs of 61-95 s, 14; fcover 5 runs of 95-120 s, 9; power 211 s; stability 10 runs, 2; the
drawn leaves' sign-off runs, the calibration flow and bench, the faults, the model and the
tests about 19. **Sign-off run 11**, the clean-clone run of commit 464a951 (README's
figures and the plots' scripts changed, no bench or circuit), gave the same figures to the
last digit in 17 min 10 s and **107.3 core-minutes** (6378.6 s user, 57.1 s system): lock 20
runs of 129-194 s, detune 10 of 133-169 s, startup 10 of 47-65 s. Every run took about a
quarter less time than in run 10, so the machine's speed moved, not the work. Sign-off run 9
(commit 38e5d65, the same but for the coarse first readings) took 20 min 48 s and 137.4
core-minutes, and the clean-clone run of commit e5266ae (lock transient at gear 2 ps) 22 min
14 s and 144.0. **Sign-off run 12**, of commit cef130e (documents only changed), gave the same
figures again in 15 min 32 s and **98.5 core-minutes** (5859.7 s user, 48.9 s system; lock runs
of 122-158 s). So the present decks cost 98.5-142.8 core-minutes on this machine: under 130 in
the last two runs, over it in the two before, when every run was slower by a quarter to a
third; under the budget of 200 in all. On the schematic core, with the
binary search and the freerun bench, sign-off runs 4, 7 and 8 had taken 202, 202.6 and 200.8
core-minutes. `make demo` from a clean clone (the build, then two lock runs in parallel) took
2 min 43 s and 5.1 core-minutes (2026-12-23, commit 07704c4's content).

Crossing corners (Tanlock specification, section Conditions; `make -j2 crossings`,
2026-12-22, commit 6139ca8's circuits, 34 runs, about 19 core-minutes, run folders
build/sweep/crossings-BENCH-CORNER; signoff/crossings.toml, crossings_tff.toml,
crossings_xor.toml): slow MOS with `bcs` res and cap and `wcs` HBT at 2.375 V, -20 and 85 C
(`x_ss_bcs_cold`, `x_ss_bcs_hot`); fast MOS with `wcs` res and cap and `bcs` HBT at 2.625 V
-20 C and 2.375 V 85 C (`x_ff_wcs_cold`, `x_ff_wcs_hot`); `sf` and `fs` MOS at 2.5 V, 27 C with
typical passives (slow and cold, and fast and hot at low supply, are ss_cold and ff_hot). The
code range holds at every crossing (fcover: f(0) at most 4426.9 MHz at `x_ss_bcs_hot`, f(127)
at least 6112.0 MHz at `x_ff_wcs_hot`), inside the five corners' envelope; so do the drawn
T-F/F (3048.4-4205.9 MHz at code 0, 5817.9-7171.6 MHz at code 127) and EX-OR (asymmetry
0.72-0.92 ps, widths 46.6-49.0 ps). The DAC holds R10 at 0.45-1.52 % with latch totals of
0.999-1.062 mA, every loop keeps at least 64.4 deg, and the macro's operating point solves at
codes 0-127 at all six. Bench soa misses at fast MOS with `wcs` passives: base-collector
forward bias 0.335 V (EX-OR QA3, `x_ff_wcs_cold`) and 0.306 V (`x_ff_wcs_hot`) against 0.3 V,
and the T-F/F's static swing 287.6-317.6 mV against 220-280 mV: the latch total does not
follow the resistor corner (1.0622 mA at both `x_ff_wcs_cold` and ff_cold), so every swing
scales with rppd (dac_gain, R13). At `x_ff_wcs_hot`, code 0, soa's static-swing transient
stopped (timestep too small at 1.607 ns); it now runs at a 1 ps maximum step and solves
(swing 278.1-303.2 mV, base-collector bias 0.306 V).
Both stay in signoff/pending under `crossings`.

Design review R1's start phase (`make startphase`: bench startphase of signoff/blocks.toml,
the lock bench at tt and 40 mVpp with the data start moved by 0, 0.25, ... 1.75 UI,
2026-12-22, run folders build/sweep/startphase): all eight lock, period error at most
0.0139 %, phase drift at most 0.0023 UI, DDJ 1.319 ps at each; the locked phase is 0.1393 to
0.1396 UI modulo 1 UI, in one state (1.139 UI) from starts 0 and 1.25-1.75 UI and in the other
(0.140 UI) from 0.25-1.0 UI. The phase model's own sweep (`make model_startphase`, every
corner, -40 / 0 / +40 MHz) locks from every start, spread at most 0.0001 UI modulo 1 UI.

Design review R11's mismatch at the hot corners (`make freerun_mc`: bench freerun with 5
samples at ss_hot and at ff_hot, 2026-12-22, commit 370783e, run folders
build/sweep/freerun_mc-*; schematic core, binary search; not rerun on the drawn core): ss_hot
4891.6-4908.1 MHz at codes 95-108, step 15.9-19.3 MHz; ff_hot 4889.5-4910.2 MHz at codes
9-16, step 22.5-24.3 MHz: every sample within the freerun row's 4879.5-4919.5 MHz.

Block benches run by hand (`signoff sim signoff/tanlock.toml BENCH --corner C`); no row of
the specification reads them:

| bench | what | result |
|---|---|---|
| lockrange (R1, R4, R18; signoff/blocks.toml, make lockrange) | front end (input buffer, delay cell, EX-OR) driving the T-F/F with ideal tails at the code nearest 4.8995 GHz, PRBS7 at 40 mVpp; lock edges by bisection (2.8 MHz) from f_fr with INJEN = 0 | half-range 141.3 (tt), 138.4 (ss_cold), 107.5 (ss_hot), 158.1 (ff_cold), 138.4 MHz (ff_hot); centre shift -8.4 to 0 MHz; R18's budget half-range - 2 (40 + abs(centre)) 16.3-78.1 MHz, least at ss_hot; schematic, 2026-12-22; 12-15 core-minutes a corner; the logic-divider threshold (R3) not measured |
| settle (second review, case 1) | bias, DAC and T-F/F, injection off; code 64 to 96 and 64 to 32 | within 2 MHz of the final frequency after 23.0 / 23.6 ns (tt) and 28.7 / 31.6 ns (ss_hot); within 0.006 MHz 100 ns after the step (2026-12-21, first-cut DAC; not rerun) |
| inbuf | input buffer, 40 mVpp and 1 Vpp | gain 31.2-40.9 dB, -3 dB 9.35-13.7 GHz, no phase reversal at 1 Vpp; base-collector bias 0.2895 V at 1 Vpp (ss_cold), five corners, 2026-12-22 |
| div32 | divider and CML-to-CMOS at 3.5, 4.9, 7 GHz | divides by 32 at every corner; duty 46.7-49.4 %; 1.94-2.45 mA from VCC; five corners, 2026-12-22 |
| dacop | whole macro, operating point at codes 0, 16, 32, 64, 127 | run 2026-12-22 on the schematic core, not rerun; at ff_cold the operating point solves only by source stepping (signoff/pending, R16_margin) |
