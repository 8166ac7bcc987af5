# =============================================================================
# lint.mk                      Verilator and Yosys lint of the logic
# =============================================================================

VERILATOR    ?= verilator
YOSYS        ?= yosys
IVERILOG     ?= iverilog
LINT_BUILD   := build/lint
RTL_MODULES  := rx_decode rx_fifo rx_pd_vote rx_prbs rx_loop rx_offset_cal \
                rx_train rx_regs rx_deser2
RTL_SOURCES  := $(addprefix rtl/,$(addsuffix .sv,$(RTL_MODULES)))

.PHONY: lint lint-verilator lint-yosys logic-smoke

lint: lint-verilator lint-yosys

# every module on its own, then the top with all of them
lint-verilator:
	@set -e; for module in $(RTL_MODULES); do \
	  echo "== verilator $$module"; \
	  $(VERILATOR) --lint-only -Wall rtl/lint.vlt rtl/$$module.sv --top-module $$module; \
	done
	@echo "== verilator rx_top"
	$(VERILATOR) --lint-only -Wall rtl/lint.vlt rtl/rx_top.sv $(RTL_SOURCES) --top-module rx_top

# every module on its own, then the top
# abc hangs under a long TMPDIR, so Yosys runs with /tmp
lint-yosys:
	@mkdir -p $(LINT_BUILD)
	@set -e; for module in $(RTL_MODULES); do \
	  echo "== yosys $$module"; \
	  TMPDIR=/tmp $(YOSYS) -q -l $(LINT_BUILD)/yosys_$$module.log \
	    -p "read_slang rtl/$$module.sv --top $$module; hierarchy -check -top $$module; proc; check -assert"; \
	  grep -q "0 errors, 0 warnings" $(LINT_BUILD)/yosys_$$module.log; \
	done
	@echo "== yosys rx_top"
	TMPDIR=/tmp $(YOSYS) -q -l $(LINT_BUILD)/yosys.log \
	  -p "read_slang rtl/rx_top.sv $(RTL_SOURCES) --top rx_top; hierarchy -check -top rx_top; proc; check -assert"
	@grep -q "0 errors, 0 warnings" $(LINT_BUILD)/yosys.log

# self-checking run of rx_top on a simple lane model, two lock points
logic-smoke:
	@mkdir -p $(LINT_BUILD)
	$(IVERILOG) -g2012 -s rx_top_smoke -o $(LINT_BUILD)/rx_top_smoke.vvp tb/rx_top_smoke.sv rtl/rx_top.sv $(RTL_SOURCES)
	vvp -n $(LINT_BUILD)/rx_top_smoke.vvp | tee $(LINT_BUILD)/rx_top_smoke.log
	@grep -qx PASS $(LINT_BUILD)/rx_top_smoke.log
