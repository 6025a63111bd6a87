module wootick_strobe_cosim (
    input  logic [21:0] vin,
    output logic [27:0] vout
);

  logic        ref_clk;
  logic        rst_n;
  logic        running;
  logic        late;
  logic        far;
  logic        over;
  logic        lock;
  logic        hold;
  logic        restart;
  logic        enable;
  logic        skip;
  logic [1:0]  div_sel;
  logic [9:0]  preset_code;

  logic [1:0]  r;
  logic [9:0]  c;
  logic        qlock;
  logic [2:0]  state;
  logic [11:0] decisions;

  // the first d_cosim pin is the most significant bit of each vector
  assign {ref_clk, rst_n, late, far, over, lock, hold, restart, enable, skip, div_sel, preset_code} = vin;

  assign vout = {r, c, qlock, state, decisions};

  wootick_reset_sync reset_sync (
      .ref_clk,
      .rst_n,
      .running
  );

  // the strobe bench drives the pll's lock flag, hold state and restart pulse itself
  wootick_strobe strobe (
      .ref_clk,
      .rst_n,
      .running,
      .enable,
      .skip,
      .preset_code,
      .div_sel,
      .lock,
      .hold,
      .restart,
      .late,
      .far,
      .over,
      .r,
      .c,
      .qlock,
      .state,
      .decisions
  );

endmodule
