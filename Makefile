# =============================================================================
# Makefile                     Build, tests and sign-off
# =============================================================================

PYTHON  ?= .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff lane lane-skew lane-long lane-pad-line lane-boards model-case plots \
        training-plot sampler-compare layout layout-plot clean

all: venv rtl layout

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

venv: .venv/stamp

.venv/stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e .
	touch $@

# -----------------------------------------------------------------------------
# Logic for d_cosim
# -----------------------------------------------------------------------------

include rtl/rtl.mk
include rtl/lint.mk
include flow/flow.mk
include crossed/crossed.mk

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# The stretch row adds its 2.0 Gb/s point to every sim of the lane, so the
# rate is pinned here to run the typical corner alone.
lane: all
	signoff sim signoff/rx.toml lane --corner tt --at gbps=1.6

# The lane at tt on another board of channel/boards, which the lane's fits and
# the model that trains the logic take as well.
lane-skew: all
	LANE_BOARD=channel/boards/skew40.toml signoff sim signoff/rx.toml lane --corner tt --at gbps=1.6 \
	  --out build/signoff/lane-skew

lane-long: all
	LANE_BOARD=channel/boards/long.toml signoff sim signoff/rx.toml lane --corner tt --at gbps=1.6 \
	  --out build/signoff/lane-long

lane-pad-line: all
	LANE_BOARD=channel/boards/pad_line.toml signoff sim signoff/rx.toml lane --corner tt --at gbps=1.6 \
	  --out build/signoff/lane-pad-line

# One lane at a time, also under make -j.
lane-boards: all
	$(MAKE) lane-skew
	$(MAKE) lane-long
	$(MAKE) lane-pad-line

# Model parameters at tt for the logic bench, from the model bench's fits.
# The bench's own rows may miss, so only a missing fit file stops the target.
model-case: all
	-signoff sim signoff/rx.toml model --corner tt --out build/signoff/model-case
	$(PYTHON) tb/fit_case.py build/signoff/model-case/spec/model/tt/model_fit.json tests/cases/model_fit_tt.json

plots: all
	$(PYTHON) -m rx.channel --plot doc/plots/channel_loss.png

# Codes against time of full training on the model case at tt.
training-plot: all
	SIGNOFF_DIR=build/training-trace $(PYTHON) tb/run.py --trace full_training --require-pass
	$(PYTHON) tb/plot_training.py build/training-trace/full_training.trace doc/plots/training_tt.png

# dq_sampler figures on the schematic and on its extraction at tt, ss and ff,
# written to doc/dq_sampler_compare.rst.
sampler-compare: all
	$(PYTHON) -m rx.sampler_compare --jobs $(or $(COMPARE_JOBS),3)

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# The slicer's script (layout/sampler_slicer.py) is imported by the block's.
layout:
	$(KLAYOUT) -r layout/dq_sampler.py

layout-plot: layout
	$(KLAYOUT) -rd gds=build/layout/dq_sampler.gds -rd png=doc/plots/dq_sampler_layout.png -r layout/plot.py

clean:
	rm -rf build
