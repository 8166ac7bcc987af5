# =============================================================================
# crossed.mk                   Block benches at the crossed corners
# =============================================================================

PYTHON         ?= .venv/bin/python
CROSSED_OUT    ?= build/crossed
CROSSED_JOBS   ?= 2
CROSSED_BENCH  ?=
CROSSED_COMMIT ?=
CROSSED_STOP   ?=

.PHONY: crossed crossed-table

# Each bench runs once at each crossed corner, two at a time. A missed figure
# is recorded in the table, and only a run that gave no figures fails make.
crossed: all
	$(PYTHON) crossed/run.py --out $(CROSSED_OUT) --jobs $(CROSSED_JOBS) \
	  $(if $(CROSSED_BENCH),--bench $(CROSSED_BENCH)) \
	  $(if $(CROSSED_COMMIT),--commit $(CROSSED_COMMIT)) \
	  $(if $(CROSSED_STOP),--stop-at $(CROSSED_STOP))

crossed-table:
	$(PYTHON) crossed/run.py --out $(CROSSED_OUT) --table-only \
	  $(if $(CROSSED_BENCH),--bench $(CROSSED_BENCH))
