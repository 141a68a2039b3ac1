CONFIG := signoff/helder_mixer.toml
CORNER ?= typical
SIM := signoff sim $(CONFIG)

.PHONY: all test conversion s11 desense lo noise signoff divider-speed layout clean

all: test signoff

# MEASUREMENT TESTS
test:
	python3 -m pytest -q tests

# MAIN JOB: conversion at 1.0 GHz, high range
conversion:
	$(SIM) conversion --corner $(CORNER) --at f_lo=1e9 --at high_range=1

# ONE BENCH AT ONE CORNER
s11 desense lo noise:
	$(SIM) $@ --corner $(CORNER)

# RECORDED SWEEPS
# Top clock of the divider at slow_hot: the lo bench fails on a divider that
# loses its state sequence. The record is rewritten by this target.
divider-speed:
	mkdir -p records
	{ echo "Written by make divider-speed: lo bench at slow_hot, high range, clock at 2 f_lo."; \
	  $(SIM) lo --corner slow_hot --samples 0 --at f_lo=1.3e9,1.35e9,1.4e9,1.45e9 --at high_range=1 --at clk_duty=0.5 \
	  --out build/divider_speed 2>&1 | grep '^lo ' ; } > records/divider_speed.txt

# SWITCH CORE LAYOUT
# Writes build/gds/switch_core.gds and the committed picture doc/switch_core_layout.png.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/switch_core.py \
	  build/gds/switch_core.gds doc/switch_core_layout.png

# FULL SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
