`timescale 1ps / 1ps

module tb_reset;

  localparam int Period = 2500;
  localparam int Width = 124;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b1;
  logic [7:0]  paddr = 8'h0c;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [30:0] t;
  logic [4:0]  l;
  logic        h0, h1;
  logic [7:1]  g;
  logic        s0, s1, fast, en, lock;
  logic [9:0]  dac_code, acc_code;
  logic [3:0]  weight_exp;
  logic [1:0]  r;
  logic [9:0]  c;
  logic        qlock;
  logic [2:0]  strobe_state;

  logic [Width-1:0] outputs;
  logic [Width-1:0] unknown = '0;

  // cold-start straps, the bus reading without access phases
  wootick_logic dut (
      .ref_clk, .rst_n, .early(1'b0), .div(1'b0), .half(1'b0), .hold(1'b0),
      .preset_skip(1'b0), .preset_band(3'd3), .preset_code(10'd500), .preset_weight(4'd5),
      .preset_adapt_off(8'd10), .preset_ki(4'd1), .preset_kr(4'd6), .div_sel(2'd1),
      .late(1'b0), .far(1'b0), .over(1'b0), .strobe_enable(1'b1), .strobe_skip(1'b0), .strobe_code(10'd700),
      .psel, .penable(1'b0), .pwrite(1'b0), .paddr, .pwdata(32'd0), .prdata, .pready, .pslverr,
      .t, .l, .h0, .h1, .g, .s0, .s1, .fast, .en, .lock, .dac_code, .acc_code, .weight_exp, .r, .c, .qlock,
      .strobe_state
  );

  assign outputs = {prdata, pready, pslverr, t, l, h0, h1, g, s0, s1, fast, en, lock, dac_code, acc_code, weight_exp,
                    r, c, qlock, strobe_state};

  task automatic check(input string moment);
    int count;
    count = 0;
    for (int address = 0; address < 24; address += 4) begin
      paddr = 8'(address);
      #1;
      for (int k = 0; k < Width; k++) begin
        if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
          if (!unknown[k]) count++;
          unknown[k] = 1'b1;
        end
      end
    end
    $display("checked %s: %0d unknown bits", moment, count);
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #10 check("reset asserted before the first edge");
    #(Period / 2) ref_clk = 1'b1;
    #10 check("reset asserted after the first edge");
    #(Period / 2) ref_clk = 1'b0;
    #(Period / 4) rst_n = 1'b1;
    #10 check("reset released before the next edge");
    #(Period / 4) ref_clk = 1'b1;
    #10 check("reset released after the next edge");
    for (int k = 0; k < 4; k++) begin
      #(Period / 2) ref_clk = 1'b0;
      #(Period / 2) ref_clk = 1'b1;
    end
    #10 check("running");
    $display("unknown %0d", $countones(unknown));
    $display("done");
    $finish;
  end

endmodule
