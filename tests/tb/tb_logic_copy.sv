`timescale 1ps / 1ps

module tb_logic_copy;

  localparam int Period = 2500;
  localparam int PulseWidth = 100;
  localparam int HalfWidth = 60;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic        half = 1'b0;
  logic        hold = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;

  int          skip, band, code, weight, adapt_off, ki, kr, select;
  int          cycles, seed, flip_percent;
  int          hold_from, hold_to, extra_at, slip_at;
  int          runs_from, runs_to, runs, runs_first;
  int          again_from, again_to;
  localparam int Writes = 6;

  int          write_at [Writes];
  int          write_address [Writes];
  int          write_data [Writes];
  real         base;
  real         sag;
  real         sag_cycles;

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

  int          edges = 0;
  int          captured = 0;
  int          half_edges = 0;
  int          half_captured = 0;
  real         phase = 0.0;

  wootick_logic dut (
      .ref_clk, .rst_n, .early, .div, .half, .hold,
      .preset_skip(1'(skip)), .preset_band(3'(band)), .preset_code(10'(code)), .preset_weight(4'(weight)),
      .preset_adapt_off(8'(adapt_off)), .preset_ki(4'(ki)), .preset_kr(4'(kr)), .div_sel(2'(select)),
      .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .t, .l, .h0, .h1, .g, .s0, .s1, .fast, .en, .lock, .dac_code, .acc_code, .weight_exp
  );

  always @(posedge div) if (rst_n) edges++;
  always @(negedge ref_clk) captured = edges;
  always @(posedge half) if (rst_n) half_edges++;
  always @(negedge ref_clk) half_captured = half_edges;

  longint      pending[$];
  longint      half_pending[$];
  event        queued;
  event        half_queued;

  // divided edges at the absolute times queued by the plant
  initial begin
    longint at;
    forever begin
      while (pending.size() == 0) @queued;
      at = pending.pop_front();
      if (at > $time) #(at - $time);
      div = 1'b1;
      #(PulseWidth) div = 1'b0;
    end
  end

  initial begin
    longint at;
    forever begin
      while (half_pending.size() == 0) @half_queued;
      at = half_pending.pop_front();
      if (at > $time) #(at - $time);
      half = 1'b1;
      #(HalfWidth) half = 1'b0;
    end
  end

  function automatic int divide();
    return s1 ? 10 : s0 ? 8 : 6;
  endfunction

  function automatic real ratio();
    int shown_band;
    shown_band = 0;
    for (int k = 1; k <= 7; k++) if (g[k]) shown_band = k;
    return base * (1.14 ** shown_band) * (1.0 + 0.23 * dac_code / 1023.0) / divide();
  endfunction

  function automatic int gray_to_binary(input logic [11:0] gray, input int width);
    logic [11:0] binary;
    binary = '0;
    for (int k = width - 1; k >= 0; k--) binary[k] = (k == width - 1 ? 1'b0 : binary[k+1]) ^ gray[k];
    return int'(binary);
  endfunction

  // edge offsets within a cycle, kept off the falling edge where the capture would race
  function automatic int edge_delay(input real position);
    int delay;
    delay = int'(position * Period);
    if (delay > Period / 2 - 3 && delay < Period / 2 + 3) delay = Period / 2 + 3;
    if (delay < 2) delay = 2;
    if (delay > Period - 2) delay = Period - 2;
    return delay;
  endfunction

  initial begin
    int  cycle;
    int  sampled_early;
    int  sampled_hold;
    int  decision;
    int  written;
    real r;
    real next_edge;
    int  delay;
    int  halves;
    real next_half;
    string text;
    int  delays[$];

    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    if (!$value$plusargs("band=%d", band)) band = 3;
    if (!$value$plusargs("code=%d", code)) code = 512;
    if (!$value$plusargs("weight=%d", weight)) weight = 5;
    if (!$value$plusargs("adapt_off=%d", adapt_off)) adapt_off = 0;
    if (!$value$plusargs("ki=%d", ki)) ki = 1;
    if (!$value$plusargs("kr=%d", kr)) kr = 6;
    if (!$value$plusargs("select=%d", select)) select = 1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("flip=%d", flip_percent)) flip_percent = 10;
    if (!$value$plusargs("base=%f", base)) base = 4.173;
    if (!$value$plusargs("sag=%f", sag)) sag = 0.0;
    if (!$value$plusargs("sag_cycles=%f", sag_cycles)) sag_cycles = 1.0;
    if (!$value$plusargs("hold_from=%d", hold_from)) hold_from = -1;
    if (!$value$plusargs("hold_to=%d", hold_to)) hold_to = -1;
    if (!$value$plusargs("extra_at=%d", extra_at)) extra_at = -1;
    if (!$value$plusargs("slip_at=%d", slip_at)) slip_at = -1;
    // from runs_from to runs_to, the decisions are runs of equal signs, runs long, the first of them runs_first
    if (!$value$plusargs("runs_from=%d", runs_from)) runs_from = -1;
    if (!$value$plusargs("runs_to=%d", runs_to)) runs_to = 1 << 30;
    if (!$value$plusargs("runs=%d", runs)) runs = 1;
    if (!$value$plusargs("runs_first=%d", runs_first)) runs_first = 0;
    // a second stretch of the same runs from again_from to again_to
    if (!$value$plusargs("again_from=%d", again_from)) again_from = -1;
    if (!$value$plusargs("again_to=%d", again_to)) again_to = 1 << 30;
    // a write is +writeN=EDGE,ADDRESS,DATA with address and data in hex
    for (int k = 0; k < Writes; k++) begin
      write_at[k] = -1;
      write_address[k] = 0;
      write_data[k] = 0;
      if ($value$plusargs($sformatf("write%0d=%%s", k), text))
        void'($sscanf(text, "%d,%h,%h", write_at[k], write_address[k], write_data[k]));
    end

    // reset over four edges, released inside a cycle, then two synchroniser edges
    #1 rst_n = 1'b0;
    for (int k = 0; k < 4; k++) begin
      #(Period / 2) ref_clk = 1'b1;
      #(Period / 2) ref_clk = 1'b0;
    end
    #(Period / 4) rst_n = 1'b1;
    #(Period / 4) ref_clk = 1'b1;
    #(Period / 2) ref_clk = 1'b0;
    #(Period / 2) ref_clk = 1'b1;
    #(Period / 2) ref_clk = 1'b0;

    decision = 0;
    for (cycle = 0; cycle < cycles; cycle++) begin
      #(Period / 2);
      sampled_early = early;
      sampled_hold = hold;
      ref_clk = 1'b1;
      #1;
      written = -1;
      for (int k = 0; k < Writes; k++) if (write_at[k] == cycle) written = k;
      $display("edge %0d early %0d count %0d captured %0d half %0d half_captured %0d hold %0d write %0d %0d state %0d band %0d dac %0d acc %0d fast %0d en %0d lock %0d weight %0d error %0d miss %0d loss %0d status %0d prdata %0d",
               cycle, sampled_early, captured % 4096, gray_to_binary(dut.edge_counter.captured_q, 12),
               half_captured % 16, gray_to_binary(12'(dut.half_counter.captured_q), 4), sampled_hold,
               written >= 0 ? write_address[written] : -1, written >= 0 ? write_data[written] : 0,
               dut.state, dut.band, dac_code, dut.acc_q, fast, en, lock, weight_exp, dut.error, dut.hold_miss,
               dut.loss_count, dut.status, prdata);

      // bus: setup phase after edge n-2, access after edge n-1, the write lands on edge n
      psel = 1'b0;
      penable = 1'b0;
      pwrite = 1'b0;
      for (int k = 0; k < Writes; k++) begin
        if (write_at[k] == cycle + 2 || write_at[k] == cycle + 1) begin
          psel = 1'b1;
          pwrite = 1'b1;
          penable = write_at[k] == cycle + 1;
          paddr = 8'(write_address[k]);
          pwdata = write_data[k];
        end
      end
      if (!psel) begin
        psel = 1'b1;
        paddr = 8'h0c;
      end

      // plant: divided edges of this cycle from the code now shown, decision from the phase at this edge
      // a bias that starts off its final value and settles exponentially moves the ring early in the search
      r = ratio() * (1.0 - sag * $exp(-cycle / sag_cycles));
      decision = (phase - $floor(phase)) < 0.5;
      if (($urandom(seed) % 100) < flip_percent) decision = !decision;
      if (runs_from >= 0 && cycle >= runs_from && cycle < runs_to) decision = ((cycle - runs_from) / runs + runs_first) % 2;
      if (again_from >= 0 && cycle >= again_from && cycle < again_to) decision = ((cycle - again_from) / runs + runs_first) % 2;
      seed = seed + 1;
      delays.delete();
      next_edge = $floor(phase) + 1.0;
      while (next_edge <= phase + r) begin
        if (cycle != slip_at) delays.push_back(edge_delay((next_edge - phase) / r));
        next_edge = next_edge + 1.0;
      end

      // half-rate edges, every divided edge among them
      halves = divide() / 2;
      next_half = $floor(phase * halves) + 1.0;
      while (next_half <= (phase + r) * halves) begin
        half_pending.push_back($time - 1 + edge_delay((next_half / halves - phase) / r));
        next_half = next_half + 1.0;
      end
      ->half_queued;
      if (cycle == extra_at) begin
        delays.push_back(700);
        delays.push_back(1000);
        delays.push_back(1900);
      end
      for (int m = 1; m < delays.size(); m++)
        for (int n = m; n > 0 && delays[n-1] > delays[n]; n--) begin
          delay = delays[n];
          delays[n] = delays[n-1];
          delays[n-1] = delay;
        end
      foreach (delays[k]) pending.push_back($time - 1 + delays[k]);
      ->queued;
      phase = phase + r;

      #(Period / 2 - 1) ref_clk = 1'b0;
      early = 1'(decision);
      hold = cycle + 1 >= hold_from && cycle + 1 < hold_to;
    end
    $display("done");
    $finish;
  end

endmodule
