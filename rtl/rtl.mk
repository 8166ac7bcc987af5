# =============================================================================
# rtl.mk                       Icarus images of the logic for d_cosim
# =============================================================================

IVERILOG     ?= iverilog
NGSPICE_LIB  ?= /usr/local/lib/ngspice
RTL_BUILD    := build/rtl

.PHONY: rtl rtl-cosim-check

rtl: rtl-cosim-check $(RTL_BUILD)/rx_deser2.vvp

# The bench hands this path to d_cosim, and ngspice lowers the case of
# sim_args, so the image name must stay in lower case.
$(RTL_BUILD)/rx_deser2.vvp: rtl/rx_deser2.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s rx_deser2 -o $@ $<

# d_cosim with simulation="ivlng" loads the shim and the VPI module from
# ngspice's library folder, and libvvp from the same place.
rtl-cosim-check:
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	  test -e $(NGSPICE_LIB)/$$file || { echo "rtl.mk: $(NGSPICE_LIB)/$$file is missing; ngspice needs --enable-xspice with Icarus support"; exit 1; }; \
	done
