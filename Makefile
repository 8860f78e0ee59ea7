# ----------------------------------------------------------------------------
# Makefile : benches, main job, tests and sign-off of pilotpump
# ----------------------------------------------------------------------------

CONFIG  := signoff/pilotpump.toml
CORNER  ?= tt_3v3_27c
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
BENCHES := acquire lock model edges gain trim range startup settle noise supply stability

.PHONY: all demo test signoff venv layout crossings mismatch model-check lock-ends datasheet $(BENCHES)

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
# Crossings and long mismatch runs, outside CI
# ============================================================================
# Each block's shortest bench: noise (pfd), range (cp_core, trim_dac),
# stability (replica_buffer), startup (bias_gen). No mismatch samples.
# The gain bench also runs where the on-time is shortest (fast, 3.6 V,
# -40 C), because the dead-zone rows lose margin as the pulse shortens.
CROSSINGS := benches/crossings/crossings.toml
SHORTEST  := noise range stability startup
JOBS      ?= 4

crossings: layout
	signoff sim $(CONFIG) $(SHORTEST) --corner ff_3v6_85c --at vdd=3.0 --samples 0 -j $(JOBS) --out build/crossings/ff_3v0_85c
	signoff sim $(CONFIG) $(SHORTEST) --corner ff_3v6_85c --at temp=-40 --samples 0 -j $(JOBS) --out build/crossings/ff_3v6_m40c
	signoff sim $(CONFIG) $(SHORTEST) --corner ss_3v0_m40c --at vdd=3.6 --at temp=85 --samples 0 -j $(JOBS) --out build/crossings/ss_3v6_85c
	signoff sim $(CROSSINGS) $(SHORTEST) --corner ss_3v0_m40c_bcs --samples 0 -j $(JOBS) --out build/crossings/ss_bcs
	signoff sim $(CROSSINGS) $(SHORTEST) --corner ff_3v6_85c_wcs --samples 0 -j $(JOBS) --out build/crossings/ff_wcs
	signoff sim $(CONFIG) gain --corner ff_3v6_85c --at temp=-40 --samples 0 --out build/crossings/ff_3v6_m40c_gain

# The trim bench also reads each sample's net current over VTUNE after its
# trim, so these runs give the range of every sample as well. cp_core and
# trim_dac are simulated from their extraction, as in sign-off.
mismatch: layout
	signoff sim $(CONFIG) trim --corner ss_3v0_m40c --samples 200 -j $(JOBS) --out build/mismatch/trim_200
	signoff sim $(CONFIG) trim --corner ss_3v0_m40c --samples 30 --seed 2 -j $(JOBS) --out build/mismatch/trim_seed_2

# The model bench's transistor curve takes one settling and one measured
# cycle at each phase error, and no settling cycle within 20 ps of the
# phase before. This run takes three and two, for the record.
model-check: layout
	MODEL_CURVE_SETTLE=3 MODEL_CURVE_MEASURED=2 signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_check

# The lock bench with the VCO centred at the ends of the VTUNE range, where
# the edge charges that the pairs leave differ most, at every corner.
# signoff sets vtune0 after the deck's own value, and the bench starts
# 100 mV above it.
CORNERS ?= tt_3v3_27c,ss_3v0_m40c,ff_3v6_85c

lock-ends: layout
	signoff sim $(CONFIG) lock --corner $(CORNERS) --at vtune0=0.6,2.4 -j $(JOBS) --out build/lock_ends

# The same runs at the trim code whose residual the model bench finds
# worst at each end, beside the model's spur there. MODEL_RUN names a
# folder of model bench runs, one for each corner; without it the model
# bench runs first. signoff sets code after the fixture's own value, and
# the script checks that the deck carries it. A lock run takes about
# 15 CPU minutes.
MODEL_RUN ?=
ENDS      ?= 600,2400

.PHONY: lock-worst
lock-worst: layout
	python3 tools/lock_worst.py --corners $(CORNERS) --ends $(ENDS) $(if $(MODEL_RUN),--model $(MODEL_RUN)) --jobs $(JOBS) --out build/lock_worst

# Datasheet plots from the folders of a sign-off run (RUN) and its name (NOTE)
RUN  ?= build/signoff
NOTE ?= signoff run
datasheet: venv
	$(PYTHON) tools/plot_datasheet.py $(RUN) "$(NOTE)"

# ============================================================================
# Tests and sign-off
# ============================================================================
test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	cat signoff/pending
