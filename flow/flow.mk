# =============================================================================
# flow.mk                      ORFS flow of the logic
# =============================================================================

PYTHON    ?= .venv/bin/python
FLOW_TOP  ?= rx_top

.PHONY: flow

flow: venv
	$(PYTHON) flow/run.py --top $(FLOW_TOP)
