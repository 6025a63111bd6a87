module wootick_cosim (
    input  logic [38:0] vin,
    output logic [70:0] vout
);

  logic        ref_clk;
  logic        rst_n;
  logic        early;
  logic        hold;
  logic [2:0]  preset_band;
  logic [9:0]  preset_code;
  logic [3:0]  preset_weight;
  logic [7:0]  preset_adapt_off;
  logic [3:0]  preset_ki;
  logic [3:0]  preset_kr;
  logic [1:0]  div_sel;

  logic [30:0] t;
  logic [4:0]  l;
  logic        h0;
  logic        h1;
  logic [7:1]  g;
  logic        s0;
  logic        s1;
  logic [9:0]  dac_code;
  logic [9:0]  acc_code;
  logic [3:0]  weight_exp;

  // the first d_cosim pin is the most significant bit of each vector
  assign {ref_clk, rst_n, early, hold, preset_band, preset_code, preset_weight, preset_adapt_off,
          preset_ki, preset_kr, div_sel} = vin;

  assign vout = {t, l, h0, h1, g, s0, s1, dac_code, acc_code, weight_exp};

  wootick_logic logic_core (
      .ref_clk,
      .rst_n,
      .early,
      .preset_band,
      .preset_code,
      .preset_weight,
      .preset_adapt_off,
      .preset_ki,
      .preset_kr,
      .div_sel,
      .t,
      .l,
      .h0,
      .h1,
      .g,
      .s0,
      .s1,
      .dac_code,
      .acc_code,
      .weight_exp
  );

endmodule
