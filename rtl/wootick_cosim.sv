module wootick_cosim (
    input  logic [56:0] vin,
    output logic [89:0] vout
);

  logic        ref_clk;
  logic        rst_n;
  logic        early;
  logic        div;
  logic        half;
  logic        hold;
  logic        preset_skip;
  logic [2:0]  preset_band;
  logic [9:0]  preset_code;
  logic [3:0]  preset_weight;
  logic [7:0]  preset_adapt_off;
  logic [3:0]  preset_ki;
  logic [3:0]  preset_kr;
  logic [1:0]  div_sel;
  logic        late;
  logic        far;
  logic        over;
  logic        strobe_enable;
  logic        strobe_skip;
  logic [9:0]  strobe_code;

  logic [30:0] t;
  logic [4:0]  l;
  logic        h0;
  logic        h1;
  logic [7:1]  g;
  logic        s0;
  logic        s1;
  logic        fast;
  logic        en;
  logic        lock;
  logic [9:0]  dac_code;
  logic [9:0]  acc_code;
  logic [3:0]  weight_exp;
  logic [1:0]  r;
  logic [9:0]  c;
  logic        qlock;
  logic [2:0]  strobe_state;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // the first d_cosim pin is the most significant bit of each vector
  assign {ref_clk, rst_n, early, div, half, hold, preset_skip, preset_band, preset_code, preset_weight,
          preset_adapt_off, preset_ki, preset_kr, div_sel, late, far, over, strobe_enable, strobe_skip,
          strobe_code} = vin;

  assign vout = {t, l, h0, h1, g, s0, s1, fast, en, lock, dac_code, acc_code, weight_exp, r, c, qlock,
                 strobe_state};

  // no bus in the transistor loop, so the straps give every register
  wootick_logic logic_core (
      .ref_clk,
      .rst_n,
      .early,
      .div,
      .half,
      .hold,
      .preset_skip,
      .preset_band,
      .preset_code,
      .preset_weight,
      .preset_adapt_off,
      .preset_ki,
      .preset_kr,
      .div_sel,
      .late,
      .far,
      .over,
      .strobe_enable,
      .strobe_skip,
      .strobe_code,
      .psel(1'b0),
      .penable(1'b0),
      .pwrite(1'b0),
      .paddr(8'd0),
      .pwdata(32'd0),
      .prdata,
      .pready,
      .pslverr,
      .t,
      .l,
      .h0,
      .h1,
      .g,
      .s0,
      .s1,
      .fast,
      .en,
      .lock,
      .dac_code,
      .acc_code,
      .weight_exp,
      .r,
      .c,
      .qlock,
      .strobe_state
  );

endmodule
