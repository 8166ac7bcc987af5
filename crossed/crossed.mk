# =============================================================================
# crossed.mk                   Block benches at the crossed corners
# =============================================================================

PYTHON         ?= .venv/bin/python
CROSSED_OUT    ?= build/crossed
CROSSED_JOBS   ?= 2
CROSSED_BENCH  ?=
CROSSED_CORNER ?=
CROSSED_COMMIT ?=
CROSSED_STOP   ?=

.PHONY: crossed crossed-table

# Each bench runs once at each crossed corner, two at a time. A missed figure
# is a result in the table. Make fails only where a run gave no figures or
# was stopped at CROSSED_STOP (UTC, HH:MM).
crossed: all
	$(PYTHON) crossed/run.py --out $(CROSSED_OUT) --jobs $(CROSSED_JOBS) \
	  $(if $(CROSSED_BENCH),--bench $(CROSSED_BENCH)) \
	  $(if $(CROSSED_CORNER),--corner $(CROSSED_CORNER)) \
	  $(if $(CROSSED_COMMIT),--commit $(CROSSED_COMMIT)) \
	  $(if $(CROSSED_STOP),--stop-at $(CROSSED_STOP))

crossed-table:
	$(PYTHON) crossed/run.py --out $(CROSSED_OUT) --table-only \
	  $(if $(CROSSED_BENCH),--bench $(CROSSED_BENCH)) \
	  $(if $(CROSSED_CORNER),--corner $(CROSSED_CORNER))
