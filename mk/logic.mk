include mk/rtl.mk

COSIM_RTL := $(LOGIC_RTL) rtl/wootick_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/wootick_cosim.so
STROBE_COSIM_DIR := build/cosim_strobe
STROBE_COSIM_LIB := $(STROBE_COSIM_DIR)/wootick_strobe_cosim.so
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: cosim flow

cosim: $(COSIM_LIB) $(STROBE_COSIM_LIB)

# vlnggen finds verilator_shim.cpp through the sourcepath, whose first entry is the working
# directory, so the wide-port shim is staged under the library's src and used instead of the stock one.
# vlnggen names its library after the first .v argument and exits with 0 on failure.
# $(call vlnggen,folder,top module,rtl)
define vlnggen
	rm -rf $(1)
	mkdir -p $(1)/src/ngspice
	cp rtl/cosim/verilator_shim.cpp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(1)/src/
	cp $(NGSPICE_SCRIPTS)/src/ngspice/*.h $(1)/src/ngspice/
	cp rtl/$(2).sv $(1)/$(2).v
	cd $(1) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen -- \
		--top-module $(2) $(2).v $(abspath $(3)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -40 $(1)/vlnggen.log; echo "$(2) build failed"; exit 1; }
endef

$(COSIM_LIB): $(COSIM_RTL) rtl/cosim/verilator_shim.cpp
	$(call vlnggen,$(COSIM_DIR),wootick_cosim,$(LOGIC_RTL))

# the strobe alone, for the strobe bench
$(STROBE_COSIM_LIB): $(STROBE_RTL) rtl/wootick_strobe_cosim.sv rtl/cosim/verilator_shim.cpp
	$(call vlnggen,$(STROBE_COSIM_DIR),wootick_strobe_cosim,$(STROBE_RTL))

# the routed logic that the loop bench takes its power from and the flow bench times
FLOW_OUT ?= build/flow
flow: $(FLOW_OUT)/inputs.sha256
$(FLOW_OUT)/inputs.sha256: mk/rtl.mk $(LOGIC_RTL) $(wildcard flow/*)
	flow/run.sh $(FLOW_OUT)
