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
# directory, so the wide-port shim is staged under $(COSIM_DIR)/src and used instead of the stock one.
# vlnggen names its library after the first .v argument and exits with 0 on failure.
$(COSIM_LIB): $(COSIM_RTL) rtl/cosim/verilator_shim.cpp
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src/ngspice
	cp rtl/cosim/verilator_shim.cpp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_DIR)/src/
	cp $(NGSPICE_SCRIPTS)/src/ngspice/*.h $(COSIM_DIR)/src/ngspice/
	cp rtl/wootick_cosim.sv $(COSIM_DIR)/wootick_cosim.v
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen -- \
		--top-module wootick_cosim wootick_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -40 $(COSIM_DIR)/vlnggen.log; echo "cosim build failed"; exit 1; }

# the strobe alone, for the strobe bench
$(STROBE_COSIM_LIB): $(STROBE_RTL) rtl/wootick_strobe_cosim.sv rtl/cosim/verilator_shim.cpp
	rm -rf $(STROBE_COSIM_DIR)
	mkdir -p $(STROBE_COSIM_DIR)/src/ngspice
	cp rtl/cosim/verilator_shim.cpp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(STROBE_COSIM_DIR)/src/
	cp $(NGSPICE_SCRIPTS)/src/ngspice/*.h $(STROBE_COSIM_DIR)/src/ngspice/
	cp rtl/wootick_strobe_cosim.sv $(STROBE_COSIM_DIR)/wootick_strobe_cosim.v
	cd $(STROBE_COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen -- \
		--top-module wootick_strobe_cosim wootick_strobe_cosim.v $(abspath $(STROBE_RTL)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -40 $(STROBE_COSIM_DIR)/vlnggen.log; echo "strobe cosim build failed"; exit 1; }

# the routed logic that the loop bench takes its power from and the flow bench times
FLOW_OUT ?= build/flow
flow: $(FLOW_OUT)/inputs.sha256
$(FLOW_OUT)/inputs.sha256: mk/rtl.mk $(LOGIC_RTL) $(wildcard flow/*)
	flow/run.sh $(FLOW_OUT)
