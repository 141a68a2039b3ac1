CONFIG := signoff/helder_mixer.toml
CORNER ?= typical
SIM := signoff sim $(CONFIG)

# RECORD HEADERS
# Every record names the commit of its circuits and the netlists that its benches simulate.
COMMIT ?= $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- circuits layout benches measure model || echo ' with local changes')
NETLISTS := every drawn block extracted (capacitance only, fingers merged)

# DRAWN BLOCKS
LAYOUT_BLOCKS := switch_core lo_divider lo_driver bb_bias

.PHONY: all test layout extracted conversion core s11 desense lo noise signoff divider-speed crossings \
	fit gate-edges bandpass-model sweep-port-model wake-up-model linearity-model \
	sweep-gain-s11 bandpass-transistor lo-phases sizing-sweep bank-cases plots clean \
	linearity-transistor intermod-transistor harmonics-transistor lo-leakage-transistor mismatch-transistor

all: test extracted signoff

# MEASUREMENT TESTS
test:
	python3 -m pytest -q tests

# MAIN JOB: conversion at 1.0 GHz, high range
conversion: extracted
	$(SIM) conversion --corner $(CORNER) --at f_lo=1e9 --at high_range=1

# DRAWN CORE ALONE, 1.2 GHz
core: extracted
	signoff sim signoff/switch_core.toml core --corner $(CORNER)

# ONE BENCH AT ONE CORNER
s11 desense lo noise: extracted
	$(SIM) $@ --corner $(CORNER)

# RECORDED SWEEPS
# Top clock of the divider at slow_hot: the lo bench fails on a divider that
# loses its state sequence. The record is rewritten by this target.
divider-speed: extracted
	mkdir -p records
	{ echo "Written by make divider-speed: lo bench at slow_hot, high range, clock at 2 f_lo, $(NETLISTS), commit $(COMMIT)."; \
	  $(SIM) lo --corner slow_hot --samples 0 --at f_lo=1.2e9,1.25e9,1.3e9,1.35e9,1.4e9,1.45e9 --at high_range=1 --at clk_duty=0.5 --at temp=85 \
	  --out build/divider_speed 2>&1 | grep '^lo ' ; } > records/divider_speed.txt
	python3 -m measure.characterise divider_speed records/divider_speed.txt

# TYPICAL SWEEPS ON TRANSISTORS
# The extracted blocks are built by make extracted when one is missing, and are taken as
# they stand otherwise, so rerun make extracted after a layout change.
EXTRACTED := $(foreach block,$(LAYOUT_BLOCKS),build/extracted/$(block)_merged.spice)
$(EXTRACTED) &:
	$(MAKE) extracted

# Each signoff sim leaves its log and exit status beside its run folders. The record
# keeps every run line, failed runs too, and the target fails once the record is
# written if a run gave no figures. signoff sim also exits with 1 when a row misses
# its limit at the sweep's conditions, which the record lists and does not fail.
sim_into = $(SIM) $(2) --corner typical -j 3 --out build/$(1) > build/$(1).log 2>&1; echo $$? > build/$(1).status
RECORD := python3 -m measure.record

# GAIN AND S11 AGAINST F_LO
# A list goes into $(call) through a variable, because call splits its arguments at commas.
SWEEP_LOW := 0.6e9,0.7e9,0.8e9,0.9e9
SWEEP_HIGH := 0.9e9,1.0e9,1.1e9,1.2e9
sweep-gain-s11: $(EXTRACTED)
	mkdir -p records build/sweep_gain_s11
	$(call sim_into,sweep_gain_s11/low,conversion s11 --at f_lo=$(SWEEP_LOW) --at high_range=0)
	$(call sim_into,sweep_gain_s11/high,conversion s11 --at f_lo=$(SWEEP_HIGH) --at high_range=1)
	$(RECORD) records/sweep_gain_s11.txt --target sweep-gain-s11 --runs conversion=8 --runs s11=8 \
	  --about "conversion and s11 benches at typical, 0.6 to 0.9 GHz in the low range and 0.9 to 1.2 GHz in the high range, $(NETLISTS), commit $(COMMIT)." \
	  build/sweep_gain_s11/low build/sweep_gain_s11/high

# BANDPASS AROUND F_LO
# The conversion bench puts the tone at f_lo + f_if and then at f_lo - f_if, so each
# IF gives two points. Every IF must divide f_lo, because the port tone is fitted over
# whole periods of the IF window.
BANDPASS_IF := 10e6,30e6,60e6,100e6,200e6
bandpass-transistor: $(EXTRACTED)
	mkdir -p records build/bandpass
	$(call sim_into,bandpass/low,conversion --at f_lo=0.6e9 --at high_range=0 --at f_if=$(BANDPASS_IF))
	$(call sim_into,bandpass/high,conversion --at f_lo=1.2e9 --at high_range=1 --at f_if=$(BANDPASS_IF))
	$(RECORD) records/bandpass_transistor.txt --target bandpass-transistor --runs conversion=10 \
	  --about "conversion bench at typical, 0.6 GHz in the low range and 1.2 GHz in the high range, tone at f_lo + f_if and f_lo - f_if, $(NETLISTS), commit $(COMMIT)." \
	  build/bandpass/low build/bandpass/high

# LO PHASES AT THE SWITCH GATES
# The run folders keep lo.txt, the gate waveforms that doc/lo_phases.png is drawn from.
# clk_duty and temp are given so that the rows' own clock-duty and 85 C runs are left out.
lo-phases: $(EXTRACTED)
	mkdir -p records build/lo_phases
	$(call sim_into,lo_phases/high,lo --samples 0 --at f_lo=1.2e9 --at high_range=1 --at clk_duty=0.5 --at temp=27)
	$(call sim_into,lo_phases/low,lo --samples 0 --at f_lo=0.9e9 --at high_range=0 --at clk_duty=0.5 --at temp=27)
	$(RECORD) records/lo_phases.txt --target lo-phases --runs lo=2 \
	  --about "lo bench at typical, 1.2 GHz in the high range and 0.9 GHz in the low range, $(NETLISTS), commit $(COMMIT)." \
	  build/lo_phases/high build/lo_phases/low

# GATE EDGES OF THE CORE BENCH
# The lo bench at 1.2 GHz in the high range at the four sign-off corners, each at its own
# temperature, so that the rows' clock-duty and 85 C runs are left out. benches/gate_edges.sp,
# which the core bench includes, is written from the record. Rerun after any change to the LO path.
GATE_EDGE_CORNERS := typical:27 slow_cold:-40 slow_hot:85 fast_cold:-40
gate-edges: $(EXTRACTED)
	rm -rf build/gate_edges
	mkdir -p records build/gate_edges
	for point in $(GATE_EDGE_CORNERS); do \
	  set -- $$(echo $$point | tr : ' '); \
	  $(SIM) lo --corner $$1 --samples 0 --at f_lo=1.2e9 --at high_range=1 --at clk_duty=0.5 --at temp=$$2 -j 1 \
	    --out build/gate_edges/$$1 > build/gate_edges/$$1.log 2>&1; echo $$? > build/gate_edges/$$1.status; \
	done
	$(RECORD) records/gate_edges.txt --target gate-edges --runs lo=4 \
	  --about "lo bench at typical, slow_cold, slow_hot and fast_cold, 1.2 GHz, high range, $(NETLISTS), commit $(COMMIT)." \
	  $(foreach point,$(GATE_EDGE_CORNERS),build/gate_edges/$(firstword $(subst :, ,$(point))))
	python3 -m measure.gate_edges records/gate_edges.txt benches/gate_edges.sp

# BANK SIZING
# Sideband, gain and S11 on transistors at typical, slow_cold and slow_hot, with an ideal
# capacitance added at each RF pin (c_added) and every bank bit off, for three lengths of
# the termination R_T. Each length runs from its own copy of bb_bias (sizing/helder_mixer.toml).
# A point is f_lo:high_range:c_added values, and the points of one length run side by side.
# Run folders are named in MHz, because the record reads FOLDER.log beside a folder with no dot.
SIZING_CORNERS := typical,slow_cold,slow_hot
SIZING_4.5u := 0.6e9:0:1.8e-12,2.4e-12 0.75e9:0:0.9e-12,1.4e-12 0.9e9:0:0.5e-12,0.9e-12 \
  0.9e9:1:0.5e-12,0.9e-12 1.05e9:1:0.2e-12,0.6e-12 1.2e9:1:0,0.4e-12
SIZING_4u := 0.6e9:0:2.1e-12 1.2e9:1:0.2e-12
SIZING_5u := $(SIZING_4u)
SIZING_RUNS_4.5u := 36
SIZING_RUNS_4u := 6
SIZING_RUNS_5u := 6
sizing-sweep: $(EXTRACTED)
	$(MAKE) --no-print-directory -j 3 sizing-4.5u sizing-4u sizing-5u

sizing-%:
	rm -rf build/sizing/$*
	mkdir -p build/sizing/$* records
	sed 's/^\(XRT[A-Z]* .*\) l=[0-9.]*u/\1 l=$*/' circuits/bb_bias.sp > build/sizing/$*/bb_bias.sp
	for point in $(SIZING_$*); do \
	  set -- $$(echo $$point | tr : ' '); \
	  folder=build/sizing/$*/$$(awk "BEGIN { printf \"%d_mhz_range_%d\", $$1 / 1e6, $$2 }"); \
	  ( signoff sim sizing/helder_mixer.toml conversion s11 -D length=$* --corner $(SIZING_CORNERS) \
	    --at f_lo=$$1 --at high_range=$$2 --at c_added=$$3 --at tune_code=0 -j 2 --out $$folder > $$folder.log 2>&1; \
	    echo $$? > $$folder.status ) & \
	done; wait
	$(RECORD) records/bank_sizing_$*.txt --target sizing-sweep \
	  --runs conversion=$(SIZING_RUNS_$*) --runs s11=$(SIZING_RUNS_$*) \
	  --about "conversion and s11 benches at typical, slow_cold and slow_hot, R_T drawn $* long, every bank bit off, c_added ideal at each RF pin, every drawn block extracted (capacitance only, fingers merged) but bb_bias, which is simulated from its copy at that length, commit $(COMMIT)." \
	  $$(for point in $(SIZING_$*); do set -- $$(echo $$point | tr : ' '); \
	     awk "BEGIN { printf \"build/sizing/$*/%d_mhz_range_%d\\n\", $$1 / 1e6, $$2 }"; done)

# TUNING BANK CASES
# The bank at its 1.0 GHz code under a -5 dBm blocker at f_lo + 80 MHz, and the code
# stepped while the LO runs, at the four sign-off corners (cases/helder_mixer.toml).
# BANK_CORE=--schematic runs the switch core's schematic in place of the extracted core.
BANK_CORE ?=
BANK_CORNERS := typical,slow_cold,slow_hot,fast_cold
bank_case = signoff sim cases/helder_mixer.toml $(2) --corner $(BANK_CORNERS) $(BANK_CORE) -j 1 \
  --out build/bank_cases/$(1) > build/bank_cases/$(1).log 2>&1; echo $$? > build/bank_cases/$(1).status
bank-cases: $(if $(BANK_CORE),,$(EXTRACTED))
	rm -rf build/bank_cases
	mkdir -p records build/bank_cases
	( $(call bank_case,blocker,bank_blocker) ) & ( $(call bank_case,stepping,bank_stepping) ) & wait
	$(RECORD) records/bank_cases.txt --target bank-cases --runs bank_blocker=4 --runs bank_stepping=4 \
	  --about "bank_blocker and bank_stepping benches at typical, slow_cold, slow_hot and fast_cold, 1.0 GHz LO, high range, $(if $(BANK_CORE),every block on its schematic,$(NETLISTS)), commit $(COMMIT)." \
	  build/bank_cases/blocker build/bank_cases/stepping

# TRANSISTOR CHARACTERISATION AT 1.0 GHZ, HIGH RANGE
# Each target runs at typical on the extracted core, uses at most two cores, rebuilds its
# record from scratch and then adds the derived figures to it. CI runs none of them.
char_into = $(SIM) $(2) --corner typical -j $(3) --out build/char/$(1) > build/char/$(1).log 2>&1; \
  echo $$? > build/char/$(1).status
CHAR_AT := --at f_lo=1e9 --at high_range=1
DERIVE := python3 -m measure.characterise

# COMPRESSION AND BLOCKER DESENSITIZATION
# The conversion bench at five wanted levels (-40 dBm is the small-signal reference) and
# the desense bench at four blocker levels, side by side on one core each.
# The levels stand around the 1 dB points of a first run 4 dB apart (-2.6 and 1.3 dBm).
# 2049 s of ngspice analysis time at commit 59c87ed.
COMPRESSION_DBM := -40,-6,-4,-2,0
BLOCKER_DBM := -5,-1,1,3
linearity-transistor: $(EXTRACTED)
	rm -rf build/char/linearity
	mkdir -p records build/char/linearity
	( $(call char_into,linearity/compression,conversion $(CHAR_AT) --at pav_dbm=$(COMPRESSION_DBM),1) ) & \
	( $(call char_into,linearity/desense,desense $(CHAR_AT) --at blocker_dbm=$(BLOCKER_DBM),1) ) & wait
	$(RECORD) records/linearity_transistor.txt --target linearity-transistor --runs conversion=5 --runs desense=4 \
	  --about "conversion bench at wanted levels $(COMPRESSION_DBM) dBm and desense bench with a CW blocker at f_lo + 80 MHz of $(BLOCKER_DBM) dBm, typical, 1.0 GHz, high range, $(NETLISTS), commit $(COMMIT)." \
	  build/char/linearity/compression build/char/linearity/desense
	$(DERIVE) linearity records/linearity_transistor.txt

# OUT-OF-BAND INTERMODULATION
# Two tones at f_lo + 80 MHz and f_lo + 150 MHz, whose product 2 f1 - f2 falls on the 10 MHz
# IF, at three levels each. Each run first takes the in-band gain with one tone at -40 dBm.
# 491 s of ngspice analysis time at commit 59c87ed.
TWO_TONE_DBM := -10,-5,0
intermod-transistor: $(EXTRACTED)
	rm -rf build/char/intermod
	mkdir -p records build/char/intermod
	$(call char_into,intermod/two_tone,two_tone $(CHAR_AT) --at pav_dbm=$(TWO_TONE_DBM),2)
	$(RECORD) records/intermod_transistor.txt --target intermod-transistor --runs two_tone=3 \
	  --about "two_tone bench, tones at f_lo + 80 MHz and f_lo + 150 MHz of $(TWO_TONE_DBM) dBm each, product at f_lo + 10 MHz referred to the input by the gain at -40 dBm, typical, 1.0 GHz, high range, $(NETLISTS), commit $(COMMIT)." \
	  build/char/intermod/two_tone
	$(DERIVE) intermod records/intermod_transistor.txt

# HARMONIC RESPONSE
# One run of three transients: the tone at f_lo, 3 f_lo and 5 f_lo, each plus 10 MHz.
# 252 s of ngspice analysis time at commit 59c87ed.
harmonics-transistor: $(EXTRACTED)
	rm -rf build/char/harmonics
	mkdir -p records build/char/harmonics
	$(call char_into,harmonics/harmonic,harmonic $(CHAR_AT),1)
	$(RECORD) records/harmonics_transistor.txt --target harmonics-transistor --runs harmonic=1 \
	  --about "harmonic bench, -40 dBm at f_lo + 10 MHz, 3 f_lo + 10 MHz and 5 f_lo + 10 MHz, typical, 1.0 GHz, high range, $(NETLISTS), commit $(COMMIT). The board transformer of the bench parts is lumped with its Q fitted at f_lo, and the responses at 3 and 5 f_lo include that model's behaviour there." \
	  build/char/harmonics/harmonic

# LO LEAKAGE AT THE PORT
# 61 s of ngspice analysis time at commit 59c87ed.
lo-leakage-transistor: $(EXTRACTED)
	rm -rf build/char/leakage
	mkdir -p records build/char/leakage
	$(call char_into,leakage/lo_leakage,lo_leakage $(CHAR_AT),1)
	$(RECORD) records/lo_leakage_transistor.txt --target lo-leakage-transistor --runs lo_leakage=1 \
	  --about "lo_leakage bench, no RF, power into the 50 ohm source at f_lo and 2 f_lo over 50 LO periods, typical, 1.0 GHz, high range, $(NETLISTS), commit $(COMMIT)." \
	  build/char/leakage/lo_leakage

# IMAGE REJECTION AND DC OFFSET UNDER MISMATCH
# The conversion deck on the 10 mismatch samples at typical, with the seeds that signoff
# fixes when no --seed is given. 1810 s of ngspice analysis time at commit 59c87ed.
MISMATCH_SAMPLES := 10
mismatch-transistor: $(EXTRACTED)
	rm -rf build/char/mismatch
	mkdir -p records build/char/mismatch
	$(call char_into,mismatch/image,image $(CHAR_AT) --samples $(MISMATCH_SAMPLES),2)
	$(RECORD) records/mismatch_transistor.txt --target mismatch-transistor --runs image=$(MISMATCH_SAMPLES) \
	  --about "conversion deck with the image measurement on $(MISMATCH_SAMPLES) fixed-seed mismatch samples at typical, -40 dBm at f_lo + 10 MHz and f_lo - 10 MHz, 1.0 GHz, high range, $(NETLISTS), commit $(COMMIT). The kit centres every rhigh mismatch sample one sigma off nominal." \
	  build/char/mismatch/image
	$(DERIVE) mismatch records/mismatch_transistor.txt

# DATASHEET PLOTS
# Needs matplotlib (requirements-doc.txt), the records above and the lo-phases run folders.
plots:
	python3 doc/plots.py

# LAYOUT
# Each drawn block has its own script, which writes build/gds/BLOCK.gds and the committed
# picture doc/BLOCK_layout.png. The kit's PCell library writes and then deletes its
# preprocessed modules under fixed names in the temporary folder, so two builds at once (the
# planted faults build side by side) delete each other's files. Each build gets a temporary
# folder of its own.
layout: $(addprefix layout-,$(LAYOUT_BLOCKS))

layout-%:
	scratch=$$(mktemp -d) && \
	  TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$*.py \
	  build/gds/$*.gds doc/$*_layout.png; \
	  status=$$?; rm -rf "$$scratch"; exit $$status

# EXTRACTED BLOCKS
# Magic's netlist of each drawn block with the fingers of each transistor merged into one
# device, which the benches simulate.
extracted: layout
	mkdir -p build/extracted
	signoff extract layout/extract.toml $(LAYOUT_BLOCKS) > build/extracted/extract.log
	for block in $(LAYOUT_BLOCKS); do \
	  python3 layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice || exit 1; \
	done

# CROSSINGS
# The LO path's lo bench and the core bench (core and bb_bias) at corners that
# cross process, supply, temperature and passives beyond the four sign-off
# corners. Power is held at typical only, so its rows are left out here.
CROSSINGS := ff_low_hot,ss_low_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot,tt_wcs,tt_bcs
crossings: extracted
	mkdir -p records build/crossings
	-signoff sim crossings/helder_mixer.toml lo --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/lo > build/crossings/lo.log 2>&1
	-signoff sim crossings/switch_core.toml core --corner $(CROSSINGS) -j 2 --out build/crossings/core > build/crossings/core.log 2>&1
	{ echo "Written by make crossings: lo bench and core bench at $(CROSSINGS), $(NETLISTS) (the core bench takes bb_bias from its schematic), commit $(COMMIT)."; \
	  grep -v '^row power_' build/crossings/lo.log; cat build/crossings/core.log; } > records/crossings.txt

# MODEL FIT AT TYPICAL
# The model bench runs the whole fit and writes the model's parameter file, which the model
# sweeps below read. The sign-off's fit bench runs only the part that gives the stacking ratio.
fit: extracted
	$(SIM) model --corner typical --out build/fit_run
	mkdir -p build/fit/typical
	cp build/fit_run/spec/model/typical/helder_params.txt build/fit/typical/helder_params.txt

# MODEL SWEEPS
# Each runs the real-number model in Icarus with the parameter file that the fit writes
# at typical, or with the hand-entered test values until that file exists. A record is
# written even when a point fails, and the target then fails.
MODEL_PARAMS ?= $(firstword $(wildcard build/fit/typical/helder_params.txt) tests/cases/hand_entered_params.txt)
MODEL := RECORD_COMMIT="$(COMMIT)" python3 -m measure.model_command

# BANDPASS ON THE MODEL
# Gain against tone frequency, f_lo +-150 MHz, at 0.6 GHz (low range) and 1.2 GHz (high range).
bandpass-model:
	mkdir -p records
	$(MODEL) bandpass --params $(MODEL_PARAMS) > records/bandpass_model.txt

# PORT SWEEP ON THE MODEL
# S11 and gain over L1, k and the RF-node capacitance at 0.6 and 1.2 GHz.
sweep-port-model:
	mkdir -p records
	$(MODEL) port --params $(MODEL_PARAMS) > records/port_model.txt

# WAKE-UP ON THE MODEL
wake-up-model:
	mkdir -p records
	$(MODEL) wake-up --params $(MODEL_PARAMS) > records/wake_up_model.txt

# LINEARITY ON THE MODEL
# 1 dB compression of the wanted tone and the blocker level for 1 dB of desensitization,
# 1.0 GHz, high range.
linearity-model:
	mkdir -p records
	$(MODEL) linearity --params $(MODEL_PARAMS) > records/linearity_model.txt

# FULL SIGN-OFF
signoff: extracted
	signoff run $(CONFIG)

clean:
	rm -rf build
