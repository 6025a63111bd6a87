LOGIC_RTL := $(addprefix rtl/,wootick_reset_sync.sv wootick_synchroniser.sv wootick_edge_counter.sv \
	wootick_registers.sv wootick_sequencer.sv wootick_gain_adapt.sv wootick_loop_filter.sv wootick_loop_step.sv \
	wootick_sigma_delta.sv wootick_dac_decoder.sv wootick_band_decoder.sv wootick_strobe.sv wootick_logic.sv)
STROBE_RTL := $(addprefix rtl/,wootick_reset_sync.sv wootick_strobe.sv)
