module wootick_gain_adapt (
    input  logic       early,
    input  logic       adaptive,
    input  logic       seen,
    input  logic       early_q,
    input  logic [3:0] weight_preset,
    input  logic [3:0] weight_q,
    input  logic [3:0] run_q,
    input  logic [1:0] doublings_q,
    input  logic [8:0] return_count_q,
    input  logic       boost_q,
    input  logic       slewing_q,
    input  logic       short_return,
    input  logic       opening,
    output logic [3:0] weight_d,
    output logic [3:0] run_d,
    output logic [1:0] doublings_d,
    output logic [8:0] return_count_d,
    output logic       boost_d,
    output logic       slewing_d
);

  localparam logic [3:0] WeightMax = 4'd8;
  // nine equal signs double the weight. with eight, a settled loop sat at w = 2 often enough to lift the
  // bandwidth above 20 MHz at low noise, ff, R and C +15 %
  localparam logic [3:0] RunLast = 4'd8;
  localparam logic [1:0] DoublingsForBoost = 2'd3;
  localparam logic [8:0] ReturnDecisions = 9'd256;
  localparam logic [8:0] ReturnDecisionsShort = 9'd64;
  localparam logic [3:0] SlewLast = 4'd6;

  logic sign_change;
  logic overflow;
  logic exempt;
  logic trigger;
  logic [8:0] return_last;
  logic [3:0] return_weight;

  assign sign_change = seen && (early != early_q);
  assign overflow    = adaptive && !sign_change && (run_q == RunLast);

  // the slew that opens a calibrated or hold acquisition at w_max is not counted towards the boost.
  // it overshoots and doubles back to w_max after its first sign change, so it ends only when w
  // first falls below 64
  assign exempt    = slewing_q && weight_q >= WeightMax;
  assign slewing_d = slewing_q && weight_d >= SlewLast;

  // weight, applied to the decision that changes it
  always_comb begin
    weight_d    = weight_q;
    run_d       = run_q + 4'd1;
    doublings_d = doublings_q;
    if (!adaptive) begin
      weight_d    = weight_preset;
      run_d       = 4'd0;
      doublings_d = 2'd0;
    end else if (sign_change) begin
      // an acquisition that starts near half a reference period from lock sees the sign flip across the
      // wrap, so w holds over the opening decisions and the slew runs at w_max whichever way it goes
      weight_d    = opening || weight_q == 4'd0 ? weight_q : weight_q - 4'd1;
      run_d       = 4'd1;
      doublings_d = 2'd0;
    end else if (overflow) begin
      weight_d    = weight_q >= WeightMax ? WeightMax : weight_q + 4'd1;
      run_d       = 4'd0;
      doublings_d = exempt || doublings_q == DoublingsForBoost ? doublings_q : doublings_q + 2'd1;
    end
  end

  // kr boost. decisions at a low weight are counted from the last trigger, not in one run, because a
  // settled loop still doubles w now and then and a long run is rarely reached. w = 2 counts as well in
  // an acquisition at the acquisition weight, because a settled loop spends about 30 % of its decisions there
  assign trigger = overflow && !exempt && doublings_d == DoublingsForBoost;
  assign return_last = short_return ? ReturnDecisionsShort : ReturnDecisions;
  assign return_weight = short_return ? 4'd1 : 4'd0;

  always_comb begin
    if (!adaptive || trigger) return_count_d = 9'd0;
    else if (weight_d > return_weight || return_count_q == return_last) return_count_d = return_count_q;
    else return_count_d = return_count_q + 9'd1;

    if (!adaptive) boost_d = 1'b0;
    else if (trigger) boost_d = 1'b1;
    else if (return_count_d == return_last) boost_d = 1'b0;
    else boost_d = boost_q;
  end

endmodule
