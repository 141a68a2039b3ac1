CONFIG := signoff/helder_mixer.toml
CORNER ?= typical
SIM := signoff sim $(CONFIG)

.PHONY: all test conversion s11 desense lo noise signoff clean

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

# FULL SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
