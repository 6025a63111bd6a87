module wootick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div,
    input  logic        half,
    input  logic        hold,
    input  logic        preset_skip,
    input  logic [2:0]  preset_band,
    input  logic [9:0]  preset_code,
    input  logic [3:0]  preset_weight,
    input  logic [7:0]  preset_adapt_off,
    input  logic [3:0]  preset_ki,
    input  logic [3:0]  preset_kr,
    input  logic [1:0]  div_sel,
    input  logic        late,
    input  logic        far,
    input  logic        over,
    input  logic        strobe_enable,
    input  logic        strobe_skip,
    input  logic [9:0]  strobe_code,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [30:0] t,
    output logic [4:0]  l,
    output logic        h0,
    output logic        h1,
    output logic [7:1]  g,
    output logic        s0,
    output logic        s1,
    output logic        fast,
    output logic        en,
    output logic        lock,
    output logic [9:0]  dac_code,
    output logic [9:0]  acc_code,
    output logic [3:0]  weight_exp,
    output logic [1:0]  r,
    output logic [9:0]  c,
    output logic        qlock,
    output logic [2:0]  strobe_state
);

  localparam logic [3:0] WeightMax = 4'd8;
  localparam logic [3:0] WeightAcquire = 4'd8;
  // decisions at the start of a calibrated or hold acquisition that keep w on a sign change
  localparam logic [3:0] OpeningDecisions = 4'd8;
  localparam logic [2:0] SequencerHold = 3'd6;

  logic        running;
  logic        adaptive;
  logic [3:0]  weight_preset;

  // registers
  logic        enable;
  logic [1:0]  divide_select;
  logic        hold_register;
  logic [3:0]  ki;
  logic [3:0]  kr;
  logic        skip;
  logic [2:0]  band_preset;
  logic [9:0]  code_preset;
  logic [3:0]  weight_register;
  logic [7:0]  adapt_off;
  logic        restart;
  logic [31:0] status;

  logic        line_enable;
  logic        line_skip;
  logic [9:0]  line_code;
  logic [31:0] strobe_status;
  logic [11:0] strobe_decisions;

  // sequencer
  logic        hold_synced;
  logic [11:0] edge_count;
  logic [8:0]  half_count;
  logic [2:0]  state;
  logic [2:0]  band;
  logic        fast_q;
  logic        lock_q;
  logic        error;
  logic        hold_miss;
  logic [7:0]  loss_count;
  logic        loop_run;
  logic        acc_load;
  logic [17:0] acc_value;
  logic        acquire_start;
  logic        acquire_adaptive;

  // loop state
  logic [7:0]  cycle_q;
  logic        seen_q;
  logic        early_q;
  logic [3:0]  weight_q;
  logic [3:0]  run_q;
  logic [1:0]  doublings_q;
  logic [8:0]  return_count_q;
  logic        boost_q;
  logic        slewing_q;
  logic        short_return_q;
  logic [3:0]  opening_q;
  logic [7:0]  residue_q;
  logic [17:0] acc_q;

  logic [3:0]  weight_d       [2];
  logic [3:0]  run_d          [2];
  logic [1:0]  doublings_d    [2];
  logic [8:0]  return_count_d [2];
  logic        boost_d        [2];
  logic        slewing_d      [2];
  logic [17:0] acc_d          [2];
  logic [7:0]  residue_d      [2];
  logic [9:0]  modulated      [2];
  logic [30:0] units          [2];
  logic [4:0]  binary         [2];
  logic        half0          [2];
  logic        half1          [2];

  // open loop: search, step, hold and off
  logic [17:0] static_acc;
  logic [7:0]  static_residue;
  logic [9:0]  static_code;
  logic [30:0] static_units;
  logic [4:0]  static_binary;
  logic        static_half0;
  logic        static_half1;

  logic [30:0] preset_units;
  logic [4:0]  preset_binary;
  logic        preset_half0;
  logic        preset_half1;
  logic [7:1]  legs;

  logic [9:0]  dac_code_q;
  logic [30:0] t_q;
  logic [4:0]  l_q;
  logic        h0_q;
  logic        h1_q;

  logic [9:0]  shown_code;
  logic [2:0]  shown_band;
  logic [3:0]  shown_weight;

  wootick_reset_sync reset_sync (
      .ref_clk,
      .rst_n,
      .running
  );

  wootick_synchroniser hold_sync (
      .ref_clk,
      .rst_n,
      .clear(!running),
      .value(hold),
      .synced(hold_synced)
  );

  wootick_edge_counter #(
      .Width(12)
  ) edge_counter (
      .ref_clk,
      .rst_n,
      .running,
      .clock(div),
      .count(edge_count)
  );

  // the half-rate count serves calibration only. at 3.5 GHz at most 9 edges arrive between two reads
  // of the 4-bit counter, and the 9-bit total holds the 280 edges of a 32-cycle window
  wootick_edge_counter #(
      .Width(4),
      .TotalWidth(9)
  ) half_counter (
      .ref_clk,
      .rst_n,
      .running,
      .clock(half),
      .count(half_count)
  );

  wootick_registers registers (
      .ref_clk,
      .rst_n,
      .strap_skip(preset_skip),
      .strap_band(preset_band),
      .strap_code(preset_code),
      .strap_weight(preset_weight),
      .strap_adapt_off(preset_adapt_off),
      .strap_ki(preset_ki),
      .strap_kr(preset_kr),
      .strap_div_sel(div_sel),
      .psel,
      .penable,
      .pwrite,
      .paddr,
      .pwdata,
      .prdata,
      .pready,
      .pslverr,
      .status,
      .enable,
      .div_sel(divide_select),
      .hold(hold_register),
      .ki,
      .kr,
      .skip,
      .band(band_preset),
      .code(code_preset),
      .weight(weight_register),
      .adapt_off,
      .restart,
      .strap_strobe_enable(strobe_enable),
      .strap_strobe_skip(strobe_skip),
      .strap_strobe_code(strobe_code),
      .strobe_status,
      .strobe_enable(line_enable),
      .strobe_skip(line_skip),
      .strobe_code(line_code)
  );

  wootick_sequencer sequencer (
      .ref_clk,
      .rst_n,
      .running,
      .enable,
      .skip,
      .restart,
      .hold(hold_synced || hold_register),
      .div_sel(divide_select),
      .preset_band(band_preset),
      .preset_code(code_preset),
      .edge_count,
      .half_count,
      .acc_q,
      .weight_q,
      .boost_q,
      .state,
      .band,
      .fast(fast_q),
      .lock(lock_q),
      .error,
      .hold_miss,
      .loss_count,
      .loop_run,
      .acc_load,
      .acc_value,
      .acquire_start,
      .acquire_adaptive
  );

  // the line follows the pll's lock flag and hold state, and every restart of calibration restarts it
  wootick_strobe strobe (
      .ref_clk,
      .rst_n,
      .running,
      .enable(enable && line_enable),
      .skip(line_skip),
      .preset_code(line_code),
      .div_sel(divide_select),
      .lock(lock_q),
      .hold(state == SequencerHold),
      .restart,
      .late,
      .far,
      .over,
      .r,
      .c,
      .qlock,
      .state(strobe_state),
      .decisions(strobe_decisions)
  );

  assign adaptive = cycle_q >= adapt_off;
  assign weight_preset = weight_register > WeightMax ? WeightMax : weight_register;

  // early arrives half a cycle before the edge, so both outcomes are computed ahead and early only selects
  for (genvar decision = 0; decision < 2; decision++) begin : step
    wootick_loop_step #(
        .Early(decision[0])
    ) loop_step (
        .adaptive,
        .seen(seen_q),
        .early_q,
        .weight_preset,
        .weight_q,
        .run_q,
        .doublings_q,
        .return_count_q,
        .boost_q,
        .slewing_q,
        .short_return(short_return_q),
        .opening(opening_q != 4'd0),
        .acc_q,
        .residue_q,
        .ki_exp(ki),
        .kr_exp(kr),
        .weight_d(weight_d[decision]),
        .run_d(run_d[decision]),
        .doublings_d(doublings_d[decision]),
        .return_count_d(return_count_d[decision]),
        .boost_d(boost_d[decision]),
        .slewing_d(slewing_d[decision]),
        .acc_d(acc_d[decision]),
        .residue_d(residue_d[decision]),
        .dac_code(modulated[decision]),
        .units(units[decision]),
        .binary(binary[decision]),
        .half0(half0[decision]),
        .half1(half1[decision])
    );
  end

  assign static_acc = acc_load ? acc_value : acc_q;

  wootick_sigma_delta static_sigma_delta (
      .code(static_acc),
      .residue_q,
      .residue_d(static_residue),
      .dac_code(static_code)
  );

  wootick_dac_decoder static_decoder (
      .code(static_code),
      .units(static_units),
      .binary(static_binary),
      .half0(static_half0),
      .half1(static_half1)
  );

  wootick_dac_decoder preset_decoder (
      .code(code_preset),
      .units(preset_units),
      .binary(preset_binary),
      .half0(preset_half0),
      .half1(preset_half1)
  );

  wootick_band_decoder band_decoder (
      .band(shown_band),
      .legs
  );

  // loop state, loaded with the presets until the reset release has passed the synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_q        <= 8'd0;
      seen_q         <= 1'b0;
      early_q        <= 1'b0;
      weight_q       <= 4'd0;
      run_q          <= 4'd0;
      doublings_q    <= 2'd0;
      return_count_q <= 9'd0;
      boost_q        <= 1'b0;
      slewing_q      <= 1'b0;
      short_return_q <= 1'b0;
      opening_q      <= 4'd0;
      residue_q      <= 8'd0;
    end else begin
      if (!running || acquire_start) begin
        // acquisitions after calibration and hold start adaptive at the acquisition weight, and only the
        // preset start keeps the preset weight, adapt_off and the long boost return
        cycle_q        <= running && acquire_adaptive ? 8'hff : 8'd0;
        seen_q         <= 1'b0;
        early_q        <= 1'b0;
        weight_q       <= running && acquire_adaptive ? WeightAcquire : weight_preset;
        run_q          <= 4'd0;
        doublings_q    <= 2'd0;
        return_count_q <= 9'd0;
        boost_q        <= 1'b0;
        slewing_q      <= running && acquire_adaptive;
        short_return_q <= running && acquire_adaptive;
        opening_q      <= running && acquire_adaptive ? OpeningDecisions : 4'd0;
      end else if (loop_run) begin
        cycle_q        <= cycle_q == 8'hff ? cycle_q : cycle_q + 8'd1;
        seen_q         <= 1'b1;
        early_q        <= early;
        weight_q       <= weight_d[early];
        run_q          <= run_d[early];
        doublings_q    <= doublings_d[early];
        return_count_q <= return_count_d[early];
        boost_q        <= boost_d[early];
        slewing_q      <= slewing_d[early];
        opening_q      <= opening_q == 4'd0 ? opening_q : opening_q - 4'd1;
      end
      if (!running) residue_q <= 8'd0;
      else if (loop_run) residue_q <= residue_d[early];
      else residue_q <= static_residue;
    end
  end

  // datapath carries no reset, so the preset code is loaded on every edge until the release is through
  always_ff @(posedge ref_clk) begin
    if (!running) begin
      acc_q      <= {code_preset, 8'd0};
      dac_code_q <= code_preset;
      t_q        <= preset_units;
      l_q        <= preset_binary;
      h0_q       <= preset_half0;
      h1_q       <= preset_half1;
    end else if (loop_run) begin
      acc_q      <= acc_d[early];
      dac_code_q <= modulated[early];
      t_q        <= units[early];
      l_q        <= binary[early];
      h0_q       <= half0[early];
      h1_q       <= half1[early];
    end else begin
      acc_q      <= static_acc;
      dac_code_q <= static_code;
      t_q        <= static_units;
      l_q        <= static_binary;
      h0_q       <= static_half0;
      h1_q       <= static_half1;
    end
  end

  // the dac and band show the decoded presets straight from reset, before any reference edge, so
  // that the oscillator starts at its preset frequency and vbp settles while the loop is held
  assign shown_code   = running ? dac_code_q : code_preset;
  assign shown_band   = running ? band : band_preset;
  assign shown_weight = running ? weight_q : weight_preset;

  assign dac_code   = shown_code;
  assign t          = running ? t_q : preset_units;
  assign l          = running ? l_q : preset_binary;
  assign h0         = running ? h0_q : preset_half0;
  assign h1         = running ? h1_q : preset_half1;
  assign g          = legs;
  assign s0         = divide_select[0];
  assign s1         = divide_select[1];
  assign fast       = running ? fast_q : !(enable && skip);
  assign en         = enable;
  assign lock       = lock_q;
  assign acc_code   = running ? acc_q[17:8] : code_preset;
  assign weight_exp = shown_weight;

  assign status = {loss_count, 1'b0, hold_miss, error, lock_q, shown_weight, shown_code, shown_band, state};
  assign strobe_status = {4'd0, strobe_decisions, r, strobe_state, qlock, c};

endmodule
