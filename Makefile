# ----------------------------------------------------------------------------
# Makefile : benches, main job, tests and sign-off of pilotpump
# ----------------------------------------------------------------------------

CONFIG  := signoff/pilotpump.toml
CORNER  ?= tt_3v3_27c
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
BENCHES := acquire lock gain trim range startup settle noise supply stability

.PHONY: all demo test signoff venv layout $(BENCHES)

all: test

# ============================================================================
# Python environment
# ============================================================================
# Stamp file: the venv's python is a symlink, whose time is the system's.
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# ============================================================================
# Main job: the macro locks in the customer's loop at typical
# ============================================================================
demo: venv
	signoff sim $(CONFIG) acquire --corner tt_3v3_27c
	$(PYTHON) tools/plot_acquire.py build/signoff/pilotpump.sim.acquire/spec/acquire/tt_3v3_27c/acquire_waveform.txt doc/acquire_tt.png

# ============================================================================
# One bench at one corner (make gain CORNER=ss_3v0_m40c)
# ============================================================================
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ============================================================================
# Layout of the drawn cells
# ============================================================================
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN        := cp_core trim_dac

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@

# ============================================================================
# Tests and sign-off
# ============================================================================
test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	cat signoff/pending
