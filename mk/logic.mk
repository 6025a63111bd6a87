LOGIC_RTL := $(addprefix rtl/,wootick_reset_sync.sv wootick_synchroniser.sv wootick_edge_counter.sv \
	wootick_registers.sv wootick_sequencer.sv wootick_gain_adapt.sv wootick_loop_filter.sv wootick_loop_step.sv \
	wootick_sigma_delta.sv wootick_dac_decoder.sv wootick_band_decoder.sv wootick_logic.sv)
COSIM_RTL := $(LOGIC_RTL) rtl/wootick_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/wootick_cosim.so
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)
LOGIC_SYNTH_DIR := build/logic
LOGIC_NETLIST := $(LOGIC_SYNTH_DIR)/wootick_logic.v

.PHONY: cosim synth logic-power

cosim: $(COSIM_LIB)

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

synth: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): $(LOGIC_RTL) syn/synth.tcl syn/logic_power.py
	@TMPDIR=/tmp python3 syn/logic_power.py synth $(LOGIC_SYNTH_DIR) $(LOGIC_RTL)

logic-power: $(LOGIC_NETLIST) syn/power.tcl
	@TMPDIR=/tmp python3 syn/logic_power.py power $(LOGIC_SYNTH_DIR)
