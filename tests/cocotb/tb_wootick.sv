`timescale 1ps / 1ps

module tb_wootick;

  localparam int HalfPeriod = 1250;
  localparam int Slots = 8;
  localparam int HalfSlots = 16;
  localparam int HalfBase = 22 + 16 * Slots;

  // rst_n starts high so that every assertion is an edge for the asynchronous resets
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        hold = 1'b0;
  logic        div = 1'b0;
  logic        half = 1'b0;
  logic        early = 1'b0;
  logic        detector = 1'b0;

  logic        preset_skip = 1'b0;
  logic [2:0]  preset_band = 3'd0;
  logic [9:0]  preset_code = 10'd512;
  logic [3:0]  preset_weight = 4'd8;
  logic [7:0]  preset_adapt_off = 8'd0;
  logic [3:0]  preset_ki = 4'd1;
  logic [3:0]  preset_kr = 4'd6;
  logic [1:0]  div_sel = 2'd1;
  logic        strobe_enable = 1'b1;
  logic        strobe_skip = 1'b0;
  logic [9:0]  strobe_code = 10'd1023;

  // line decisions of the present cycle: [0] late, [1] far, [2] over
  logic [2:0]  line_plan = '0;
  logic        late = 1'b0;
  logic        far = 1'b0;
  logic        over = 1'b0;

  // plan: [0] toggle, [1] decision, [5:2] divided edges, [21:6] their pulse width, then Slots offsets of 16 bits (ps),
  // then from HalfBase [4:0] half-rate edges, [20:5] their pulse width and HalfSlots offsets of 16 bits (ps)
  logic [HalfBase + 21 + 16 * HalfSlots - 1:0] plan = '0;

  // request: [0] toggle, [8:1] address, [40:9] data
  logic [40:0] request = '0;
  logic        request_seen = 1'b0;
  logic        pending = 1'b0;
  logic [7:0]  pending_address;
  logic [31:0] pending_data;

  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h0c;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic [31:0] status = '0;
  logic        status_fresh = 1'b0;
  logic        write_done = 1'b0;
  logic        bus_fault = 1'b0;

  logic [30:0] t;
  logic [4:0]  l;
  logic        h0, h1, s0, s1, fast, en, lock;
  logic [7:1]  g;
  logic [9:0]  dac_code, acc_code;
  logic [3:0]  weight_exp;
  logic [1:0]  r;
  logic [9:0]  c;
  logic        qlock;
  logic [2:0]  strobe_state;

  wootick_logic dut (.*);

  always #HalfPeriod ref_clk = ~ref_clk;

  // detector latch at the rising edge, retiming flop on the falling edge
  always @(posedge ref_clk) detector <= plan[1];
  always @(negedge ref_clk) early <= detector;

  // the line detector samples within the cycle and retimes on the falling edge
  always @(negedge ref_clk) {over, far, late} <= line_plan;

  // divided and half-rate edges of the next cycle, as delayed updates so that a pulse may outlast the cycle
  always @(plan) begin
    for (int slot = 0; slot < Slots; slot++) begin
      if (slot < plan[5:2]) begin
        div <= #(plan[22 + 16 * slot +: 16]) 1'b1;
        div <= #(plan[22 + 16 * slot +: 16] + plan[21:6]) 1'b0;
      end
    end
    for (int slot = 0; slot < HalfSlots; slot++) begin
      if (slot < plan[HalfBase +: 5]) begin
        half <= #(plan[HalfBase + 21 + 16 * slot +: 16]) 1'b1;
        half <= #(plan[HalfBase + 21 + 16 * slot +: 16] + plan[HalfBase + 5 +: 16]) 1'b0;
      end
    end
  end

  // apb master: polls status, a write request takes the next setup phase
  always @(posedge ref_clk) begin
    status_fresh <= 1'b0;
    write_done <= 1'b0;
    if (!rst_n) bus_fault <= 1'b0;
    if (!psel) begin
      psel <= 1'b1;
      penable <= 1'b0;
      if (pending) begin
        pwrite <= 1'b1;
        paddr <= pending_address;
        pwdata <= pending_data;
        pending <= 1'b0;
      end else begin
        pwrite <= 1'b0;
        paddr <= 8'h0c;
      end
    end else if (!penable) begin
      penable <= 1'b1;
    end else if (pready) begin
      psel <= 1'b0;
      penable <= 1'b0;
      if (pslverr && rst_n) bus_fault <= 1'b1;
      if (pwrite) write_done <= 1'b1;
      else begin
        status <= prdata;
        status_fresh <= 1'b1;
      end
    end
    if (request[0] != request_seen) begin
      request_seen <= request[0];
      pending <= 1'b1;
      pending_address <= request[8:1];
      pending_data <= request[40:9];
    end
  end

  // observe: [9:0] dac, [19:10] acc, [23:20] weight, [24] fast, [25] lock, [26] status fresh,
  // [27] write done, [28] bus fault, [29] s0, [30] s1, [37:31] g, [38] h1, [39] h0, [44:40] l,
  // [75:45] t, [107:76] status, [110:108] sequencer state, [111] en, [121:112] c, [123:122] r, [124] qlock,
  // [127:125] strobe state
  wire [127:0] observe = {strobe_state, qlock, r, c, en, dut.state, status, t, l, h0, h1, g, s1, s0, bus_fault,
                          write_done, status_fresh, lock, fast, weight_exp, acc_code, dac_code};

endmodule
