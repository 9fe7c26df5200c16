SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/extract.tcl is the extraction script, not a drawn leaf.
DRAWN    := $(filter-out extract,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS  := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

.PHONY: all netlist layout pex patterns demo test unit injstep soa model_params plots model_startphase freerun_mc startphase model_params_temp lockrange crossings model_lockedges trimcheck lock_mc templock_full clean
all: netlist layout pex

SIGNOFF := signoff
CONFIG  := signoff/tanlock.toml

# Test patterns: committed in tests/cases/, rebuilt into build/cases/ for the check.
patterns:
	tclsh scripts/patterns.tcl
	tclsh scripts/ftables.tcl

build/cases: scripts/patterns.tcl scripts/ftables.tcl
	tclsh scripts/patterns.tcl build/cases
	tclsh scripts/ftables.tcl build/cases

# The main job: the whole chain locking to PRBS7 at tt, 40 mVpp and 1 Vpp, with the code
# that the trim search reaches (mismatch samples left out).
demo: netlist pex
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0

# The project's own tests of its measurement scripts (known answers, garbled inputs).
unit: netlist pex
	tclsh tests/lockfig_test.tcl build/tests/lockfig
	tclsh tests/soa_test.tcl build/tests/soa
	tclsh tests/model_test.tcl build/tests/model
	tclsh tests/model_fit_test.tcl
	tclsh tests/model_params_test.tcl build/tests/model_params
	tclsh tests/plots_test.tcl build/tests/plots
	tclsh tests/lockrange_test.tcl build/tests/lockrange
	tclsh tests/calflow_test.tcl build/tests/calflow
	tclsh tests/extract_test.tcl build/tests/extract
	tclsh tests/trim_test.tcl build/tests/trim

# The phase model's parameters outside the sign-off (benches model and detune make their own):
# bench model_params (signoff/model_params.toml) at each corner, one run folder each, its
# params.txt committed as model/params/CORNER.txt, the datasheet's record, with the fingerprint
# of what made it (scripts/model_params_commit.tcl). About a core-minute a corner.
MP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model_params: $(addprefix model_params-,$(MP_CORNERS))
model_params-%: netlist pex
	@mkdir -p build/sweep
	$(SIGNOFF) sim signoff/model_params.toml model_params --corner $* --samples 0 \
	  --out build/sweep/model_params-$* > build/sweep/model_params-$*.log 2>&1 \
	  || { tail -20 build/sweep/model_params-$*.log; exit 1; }
	tclsh scripts/model_params_commit.tcl $* build/sweep/model_params-$*/spec/model_params/$*/params.txt

# The phase model's parameters at tt over 0-85 C in steps of 5 C (make templock_full reads
# them against bench model's three temperatures), committed as model/params/temp/tt_T.txt.
# About a core-minute a temperature.
MP_TEMPS := 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
model_params_temp: netlist pex
	@mkdir -p build/sweep
	$(SIGNOFF) sim signoff/model_params.toml model_params --corner tt --samples 0 \
	  --at temp=$(shell echo $(MP_TEMPS) | tr ' ' ,) --out build/sweep/model_params_temp \
	  > build/sweep/model_params_temp.log 2>&1 || { tail -20 build/sweep/model_params_temp.log; exit 1; }
	for t in $(MP_TEMPS); do tclsh scripts/model_params_commit.tcl tt_$$t \
	  build/sweep/model_params_temp/spec/model_params/tt_temp_$$t.0/params.txt model/params/temp || exit 1; done

# The temperature stretch from the full sweep above, at the code that calibration reaches at
# tt (TL_CODE), against bench model's three block-run temperatures. A minute.
TL_CODE ?= 65
templock_full:
	tclsh scripts/templock_full.tcl $(TL_CODE)

# The datasheet's plots (doc/plots/*.png) from a sign-off run folder, with the phase model's
# locked phase against detuning (scripts/model_detune.tcl, model/params) drawn over the
# transistor runs; PLOTS_LABEL names the run in the captions. Half a minute.
PLOTS_RUN   ?= build/signoff/tanlock/spec
PLOTS_LABEL ?= run folder $(PLOTS_RUN)
plots:
	tclsh scripts/model_detune.tcl $(PLOTS_RUN) build/plots/model_phase.txt
	tclsh scripts/plots.tcl $(PLOTS_RUN) doc/plots --label "$(PLOTS_LABEL)" --model build/plots/model_phase.txt

# The phase model's start-phase sweep (design review R1): every corner, -40 / 0 / +40 MHz,
# data start over 2 UI in 8 steps, at the codes of the sign-off run in PLOTS_RUN. 15 s.
model_startphase:
	tclsh scripts/model_startphase.tcl $(PLOTS_RUN)

# The phase model's PRBS7 lock edges at each corner (beside bench lockrange's), at the codes of
# the sign-off run in PLOTS_RUN. Half a minute.
model_lockedges:
	tclsh scripts/model_lockedges.tcl $(PLOTS_RUN)

# Longer sweeps outside CI (results recorded in README, failures too); one run folder each.
# Block bench lockrange (design review R1, R4, R18; signoff/blocks.toml): the PRBS7 locking
# range of the front end driving the T-F/F with ideal tails, both edges by bisection from
# f_fr with the EX-OR idle; one run folder per corner. About 20 ngspice runs, 12-15
# core-minutes a corner, one ngspice at a time (make -j5 lockrange for all corners at once).
LR_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
lockrange: $(addprefix lockrange-,$(LR_CORNERS))
lockrange-%: netlist
	@mkdir -p build/sweep
	$(SIGNOFF) sim signoff/blocks.toml lockrange --corner $* --samples 0 \
	  --out build/sweep/lockrange-$* > build/sweep/lockrange-$*.log 2>&1 \
	  || { tail -20 build/sweep/lockrange-$*.log; exit 1; }
	@head -1 build/sweep/lockrange-$*.log

# Crossing corners, once outside CI: each block's shortest bench at the corners that cross
# the passives and HBT against the MOS (x_ss_bcs_*,
# x_ff_wcs_*) and at skewed MOS for the DAC (x_sf, x_fs): the macro's fcover, soa (codes 0 and
# 127, 1 Vpp), dacout, dacop and stability (signoff/crossings.toml), the drawn T-F/F's tff_fr
# and EX-OR's xor_pulse (signoff/crossings_tff.toml, signoff/crossings_xor.toml). One run
# folder per bench and corner, build/sweep/crossings-BENCH-CORNER, its log and core time
# (bash `times`) beside it; the target prints every run's figures and fails on a void run
# (no figures), not on a missed bound: read the figures. About 19
# core-minutes: make -j2 crossings (two runs at once, one core each).
XC_MOSRC  := x_ss_bcs_cold x_ss_bcs_hot x_ff_wcs_cold x_ff_wcs_hot
XC_SKEW   := x_sf x_fs
XC_RUNS   := $(foreach c,$(XC_MOSRC),fcover-$c soa-$c dacout-$c dacop-$c stability-$c tff_fr-$c xor_pulse-$c) \
             $(foreach c,$(XC_SKEW),dacout-$c dacop-$c stability-$c)
XC_CONFIG_tff_fr    := signoff/crossings_tff.toml
XC_CONFIG_xor_pulse := signoff/crossings_xor.toml
XC_AT_soa           := --at code=0,127 --at vin_pp=1.0
crossings: $(addprefix crossings-,$(XC_RUNS))
	@for r in $(XC_RUNS); do echo "== crossings-$$r"; \
	  grep -v '^Not a sign-off' build/sweep/crossings-$$r.log; done
crossings-%: netlist layout
	@mkdir -p build/sweep
	@b=$(firstword $(subst -, ,$*)); c=$(word 2,$(subst -, ,$*)); \
	$(SIGNOFF) sim $(or $(XC_CONFIG_$(firstword $(subst -, ,$*))),signoff/crossings.toml) $$b \
	  --corner $$c --samples 0 -j 1 $(XC_AT_$(firstword $(subst -, ,$*))) \
	  --out build/sweep/crossings-$* > build/sweep/crossings-$*.log 2>&1; s=$$?; \
	times > build/sweep/crossings-$*.time; \
	if [ $$s -ne 0 ]; then tail -20 build/sweep/crossings-$*.log; exit 1; fi

# Trim search check (design review R15): bench trimcheck runs the binary search (the reference,
# benches/include/trim_binary.spice) and then the secant search that every whole-macro bench
# uses (benches/include/trim.spice) in one run, at the five corners and over 10 mismatch
# samples at tt (seeds 1-10, the samples of the rows with samples = 10); one run folder each,
# build/work/trimcheck-CORNER and build/work/trimcheck-tt_mc, one ngspice at a time in each.
# Then build/trimcheck/summary.txt (scripts/trimcheck_summary.tcl): a line a corner or
# sample with both codes, their difference and both simulation counts; it fails on a run
# without its figures, not on a difference: read the summary. About 4 core-minutes a run;
# make -j2 trimcheck (the samples' run is the longest: TC_JOBS of its samples at a time).
TC_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TC_SAMPLES := 1 2 3 4 5 6 7 8 9 10
TC_JOBS    ?= 1
TC_LOGS    := $(foreach c,$(TC_CORNERS),$c=build/work/trimcheck-$c/spec/trimcheck/$c/run.log) \
              $(foreach n,$(TC_SAMPLES),tt_sample_$n=build/work/trimcheck-tt_mc/spec/trimcheck/tt_sample_$n/run.log)
trimcheck: trimcheck-tt_mc $(addprefix trimcheck-,$(TC_CORNERS))
	tclsh scripts/trimcheck_summary.tcl build/trimcheck/summary.txt $(TC_LOGS)
trimcheck-tt_mc: netlist pex
	@mkdir -p build/work
	$(SIGNOFF) sim $(CONFIG) trimcheck --corner tt --samples 10 --out build/work/trimcheck-tt_mc -j $(TC_JOBS) \
	  > build/work/trimcheck-tt_mc.log 2>&1 || { tail -20 build/work/trimcheck-tt_mc.log; exit 1; }
trimcheck-%: netlist pex
	@mkdir -p build/work
	$(SIGNOFF) sim $(CONFIG) trimcheck --corner $* --out build/work/trimcheck-$* -j 1 \
	  > build/work/trimcheck-$*.log 2>&1 || { tail -20 build/work/trimcheck-$*.log; exit 1; }

# Design review R1: the whole chain locking at tt with the data start moved over 2 UI in 8
# steps (bench startphase of signoff/blocks.toml; about 10 core-minutes a run).
startphase: netlist
	$(SIGNOFF) sim signoff/blocks.toml startphase --corner tt --samples 0 \
	  --at dstart=0,0.25,0.5,0.75,1,1.25,1.5,1.75 --out build/sweep/startphase

# Design review R11: freerun with 5 mismatch samples at ss_hot and at ff_hot (whole macro,
# trim search in each; about 5 core-minutes a run).
freerun_mc: netlist pex
	for c in ss_hot ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) freerun --corner $$c --samples 5 --out build/sweep/freerun_mc-$$c || exit 1; done

# Design review R22: bench lock at tt and at ss_hot, 40 mVpp, 10 mismatch samples each of seed
# 1001 (a draw that CI's rows, seeds 1-10, do not make), on the drawn core; one run folder a
# corner, LM_JOBS runs at a time. Prints each sample's code, DDJ and duty error from its run
# folder and fails on a run without them. About 25 core-minutes a corner.
LM_CORNERS := tt ss_hot
LM_JOBS    ?= 4
lock_mc: $(addprefix lock_mc-,$(LM_CORNERS))
lock_mc-%: netlist pex
	@mkdir -p build/sweep
	$(SIGNOFF) sim $(CONFIG) lock --corner $* --samples 10 --seed 1001 --at vin_pp=0.04 \
	  -j $(LM_JOBS) --out build/sweep/lock_mc-$* > build/sweep/lock_mc-$*.log 2>&1; \
	  status=$$?; for d in build/sweep/lock_mc-$*/spec/lock/$*_vin_pp_0.04*; do \
	  c=$$(sed -n 's/^code = //p' $$d/run.log); \
	  j=$$(sed -n 's/^ddj_rms_ps = //p' $$d/post.log 2>/dev/null); \
	  e=$$(sed -n 's/^duty_err_ps = //p' $$d/post.log 2>/dev/null); \
	  if [ -z "$$c" ] || [ -z "$$j" ] || [ -z "$$e" ]; then echo "$$d: no figures"; status=1; fi; \
	  echo "$$(basename $$d) code $$c ddj_rms_ps $$j duty_err_ps $$e"; done; exit $$status

# Lock with INJEN rising 5 ns before data start and at data start (bench injstep; CI runs tt):
# the five corners, one run folder each, both leads at once (two ngspice, one core each).
# Prints each run's figures and fails on a run without them, not on a missed bound: read the
# figures. About 10 core-minutes a corner; make -j4 injstep.
IS_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
injstep: $(addprefix injstep-,$(IS_CORNERS))
injstep-%: netlist pex
	@mkdir -p build/sweep
	@$(SIGNOFF) sim $(CONFIG) injstep --corner $* --samples 0 -j 2 \
	  --at inj_lead=5e-9,0 --at vin_pp=0.04 \
	  --out build/sweep/injstep-$* > build/sweep/injstep-$*.log 2>&1; status=$$?; \
	  for d in build/sweep/injstep-$*/spec/injstep/$*_*; do \
	    p=$$(sed -n 's/^period_err_pct = //p' $$d/post.log 2>/dev/null); \
	    if [ -z "$$p" ]; then echo "$$d: no figures"; status=1; fi; \
	    echo "$$(basename $$d): $$(grep -h -E '^(code|vbn_dip_mv|vbx_dip_mv) = ' $$d/run.log | tr '\n' ' ')$$(tr '\n' ' ' < $$d/post.log)"; \
	  done; exit $$status

soa: netlist layout pex
	for c in tt ss_cold ss_hot ff_cold ff_hot; do for k in 0 127; do \
	  $(SIGNOFF) sim $(CONFIG) soa --corner $$c --at code=$$k --at vin_pp=1.0 --samples 0 \
	    --out build/sweep/soa-$$c-$$k || exit 1; done; done

# What .ci/run calls: netlists, layouts, the script tests, then the sign-off runs: each drawn
# leaf alone (signoff/CELL.toml), then the macro (every corner and sample); the pending list.
# The pending list is printed whatever the verdicts; the target fails when a signoff run
# does (SIGNOFF FAIL or ERROR), not on SIGNOFF OPEN.
test: netlist layout pex build/cases unit
	@status=0; \
	for c in $(addprefix signoff/,$(addsuffix .toml,$(DRAWN))) $(CONFIG); do \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

netlist: $(NETLISTS)

# Each leaf is netlisted as a .subckt of its own; HOME/.xschem must exist for xschem.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Drawn leaves: one Magic Tcl script each -> build/layout/CELL.gds (log beside it).
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D); rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$< wrote no $@ (see build/layout/$*.log)"; exit 1; }

# The drawn leaves' extraction that their sign-off simulates (signoff/CELL.toml, key
# extracted): the sign-off's own (Magic's, capacitance only) with each MOS device's gate
# fingers merged into one instance by layout/extract.tcl.
pex: $(addprefix build/pex/,$(addsuffix .spice,$(DRAWN)))
.SECONDARY: $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	$(SIGNOFF) extract -D pex= signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/pex/%.spice: build/extracted/%.spice layout/extract.tcl
	tclsh layout/extract.tcl $< $@

# Layout pictures (committed, small): KLayout offscreen.
doc/%_layout.png: build/layout/%.gds layout/%_png.py
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r layout/$*_png.py

clean:
	rm -rf build
