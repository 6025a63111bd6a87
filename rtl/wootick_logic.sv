module wootick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [2:0]  preset_band,
    input  logic [9:0]  preset_code,
    input  logic [3:0]  preset_weight,
    input  logic [7:0]  preset_adapt_off,
    input  logic [3:0]  preset_ki,
    input  logic [3:0]  preset_kr,
    input  logic [1:0]  div_sel,
    output logic [30:0] t,
    output logic [4:0]  l,
    output logic        h0,
    output logic        h1,
    output logic [7:1]  g,
    output logic        s0,
    output logic        s1,
    output logic [9:0]  dac_code,
    output logic [9:0]  acc_code,
    output logic [3:0]  weight_exp
);

  localparam logic [3:0] WeightMax = 4'd8;

  logic        running;
  logic        load;
  logic        adaptive;
  logic [3:0]  weight_preset;

  logic [7:0]  cycle_q;
  logic        seen_q;
  logic        early_q;
  logic [3:0]  weight_q;
  logic [2:0]  run_q;
  logic [1:0]  doublings_q;
  logic [8:0]  at_one_q;
  logic        boost_q;
  logic [7:0]  residue_q;
  logic [17:0] acc_q;

  logic [3:0]  weight_d    [2];
  logic [2:0]  run_d       [2];
  logic [1:0]  doublings_d [2];
  logic [8:0]  at_one_d    [2];
  logic        boost_d     [2];
  logic [17:0] acc_d       [2];
  logic [7:0]  residue_d   [2];
  logic [9:0]  modulated   [2];
  logic [30:0] units       [2];
  logic [4:0]  binary      [2];
  logic        half0       [2];
  logic        half1       [2];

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

  wootick_reset_sync reset_sync (
      .ref_clk,
      .rst_n,
      .running
  );

  // presets are reloaded on every edge until the reset release has passed the synchroniser
  assign load = !running;
  assign adaptive = cycle_q >= preset_adapt_off;
  assign weight_preset = preset_weight > WeightMax ? WeightMax : preset_weight;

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
        .at_one_q,
        .boost_q,
        .acc_q,
        .residue_q,
        .ki_exp(preset_ki),
        .kr_exp(preset_kr),
        .weight_d(weight_d[decision]),
        .run_d(run_d[decision]),
        .doublings_d(doublings_d[decision]),
        .at_one_d(at_one_d[decision]),
        .boost_d(boost_d[decision]),
        .acc_d(acc_d[decision]),
        .residue_d(residue_d[decision]),
        .dac_code(modulated[decision]),
        .units(units[decision]),
        .binary(binary[decision]),
        .half0(half0[decision]),
        .half1(half1[decision])
    );
  end

  wootick_dac_decoder preset_decoder (
      .code(preset_code),
      .units(preset_units),
      .binary(preset_binary),
      .half0(preset_half0),
      .half1(preset_half1)
  );

  wootick_band_decoder band_decoder (
      .band(preset_band),
      .legs
  );

  // loop state
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_q     <= 8'd0;
      seen_q      <= 1'b0;
      early_q     <= 1'b0;
      weight_q    <= 4'd0;
      run_q       <= 3'd0;
      doublings_q <= 2'd0;
      at_one_q    <= 9'd0;
      boost_q     <= 1'b0;
      residue_q   <= 8'd0;
    end else if (load) begin
      cycle_q     <= 8'd0;
      seen_q      <= 1'b0;
      early_q     <= 1'b0;
      weight_q    <= weight_preset;
      run_q       <= 3'd0;
      doublings_q <= 2'd0;
      at_one_q    <= 9'd0;
      boost_q     <= 1'b0;
      residue_q   <= 8'd0;
    end else begin
      cycle_q     <= cycle_q == 8'hff ? cycle_q : cycle_q + 8'd1;
      seen_q      <= 1'b1;
      early_q     <= early;
      weight_q    <= weight_d[early];
      run_q       <= run_d[early];
      doublings_q <= doublings_d[early];
      at_one_q    <= at_one_d[early];
      boost_q     <= boost_d[early];
      residue_q   <= residue_d[early];
    end
  end

  // datapath carries no reset, so the preset code is loaded on every edge while rst_n is low
  always_ff @(posedge ref_clk) begin
    if (load) begin
      acc_q      <= {preset_code, 8'd0};
      dac_code_q <= preset_code;
      t_q        <= preset_units;
      l_q        <= preset_binary;
      h0_q       <= preset_half0;
      h1_q       <= preset_half1;
    end else begin
      acc_q      <= acc_d[early];
      dac_code_q <= modulated[early];
      t_q        <= units[early];
      l_q        <= binary[early];
      h0_q       <= half0[early];
      h1_q       <= half1[early];
    end
  end

  // the dac shows the decoded preset straight from reset, before any reference edge, so that the
  // oscillator starts at its preset frequency and vbp settles while the loop is held
  assign dac_code = running ? dac_code_q : preset_code;
  assign t        = running ? t_q : preset_units;
  assign l        = running ? l_q : preset_binary;
  assign h0       = running ? h0_q : preset_half0;
  assign h1       = running ? h1_q : preset_half1;
  assign g        = legs;
  assign s0       = div_sel[0];
  assign s1       = div_sel[1];

  assign acc_code   = acc_q[17:8];
  assign weight_exp = weight_q;

endmodule
