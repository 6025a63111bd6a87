`timescale 1ps / 1ps

module tb_strobe_copy;

  localparam int Period = 2500;
  localparam int Events = 8;
  localparam int Hold = 1;
  localparam int Drop = 2;
  localparam int DivWrite = 3;
  localparam int Enable = 4;
  localparam int StrobeEnable = 5;
  localparam int Skip = 6;
  localparam int Code = 7;
  localparam int Restart = 8;
  localparam int Jump = 9;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        running;
  logic        late = 1'b0;
  logic        far = 1'b0;
  logic        over = 1'b0;
  logic        lock = 1'b0;
  logic        hold = 1'b0;
  logic        restart = 1'b0;
  logic        enable = 1'b1;
  logic        strobe_enable = 1'b1;
  logic        skip = 1'b0;
  logic [9:0]  preset_code = 10'd1023;
  logic [1:0]  div_sel = 2'd1;

  logic [1:0]  r;
  logic [9:0]  c;
  logic        qlock;
  logic [2:0]  state;
  logic [11:0] decisions;

  int          cycles, seed, latency, flip, relock, lock_at, random_rate;
  int          event_at [Events];
  int          event_kind [Events];
  int          event_value [Events];
  real         scale, jitter;

  wootick_reset_sync reset_sync (
      .ref_clk,
      .rst_n,
      .running
  );

  wootick_strobe dut (
      .ref_clk, .rst_n, .running, .enable(enable && strobe_enable), .skip, .preset_code, .div_sel,
      .lock, .hold, .restart, .late, .far, .over, .r, .c, .qlock, .state, .decisions
  );

  function automatic real period(input logic [1:0] select);
    return select == 2'd0 ? 416.667 : select == 2'd1 ? 312.5 : 250.0;
  endfunction

  // the line scales with its range bits, from half a period at code 1023 to 2.4 periods at code 0
  function automatic real line_delay(input logic [9:0] code, input logic [1:0] range);
    return period(range) * scale * (0.5 + 1.9 * (1023 - int'(code)) / 1023.0);
  endfunction

  initial begin
    int    value;
    int    hold_left;
    int    fall_at;
    int    relock_at;
    int    enable_back;
    int    strobe_back;
    int    kind;
    real   delay;
    real   target;
    real   folded;
    string text;
    int    codes[$];
    int    ranges[$];

    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("latency=%d", latency)) latency = 2;
    // decisions of late flipped, in parts per thousand
    if (!$value$plusargs("flip=%d", flip)) flip = 0;
    if (!$value$plusargs("relock=%d", relock)) relock = 40;
    if (!$value$plusargs("lock_at=%d", lock_at)) lock_at = 5;
    // chance of a random event each cycle, in parts per thousand
    if (!$value$plusargs("random=%d", random_rate)) random_rate = 0;
    if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.0;
    if ($value$plusargs("select=%d", value)) div_sel = 2'(value);
    if ($value$plusargs("skip=%d", value)) skip = 1'(value);
    if ($value$plusargs("code=%d", value)) preset_code = 10'(value);
    if ($value$plusargs("strobe_enable=%d", value)) strobe_enable = 1'(value);
    // an event is +eventN=CYCLE,KIND,VALUE
    for (int k = 0; k < Events; k++) begin
      event_at[k] = -1;
      event_kind[k] = 0;
      event_value[k] = 0;
      if ($value$plusargs($sformatf("event%0d=%%s", k), text))
        void'($sscanf(text, "%d,%d,%d", event_at[k], event_kind[k], event_value[k]));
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

    hold_left = 0;
    fall_at = -1;
    relock_at = lock_at;
    enable_back = -1;
    strobe_back = -1;
    for (int k = 1; k < latency; k++) begin
      codes.push_back(int'(c));
      ranges.push_back(int'(r));
    end

    for (int cycle = 0; cycle < cycles; cycle++) begin
      // pll: lock flag and hold state as the sequencer would show them on this edge
      restart = 1'b0;
      if (cycle == relock_at && enable) lock = 1'b1;
      if (cycle == enable_back) begin
        enable = 1'b1;
        fall_at = cycle + 1;
      end
      if (cycle == strobe_back) strobe_enable = 1'b1;
      if (cycle == fall_at) begin
        lock = 1'b0;
        hold = 1'b0;
        hold_left = 0;
        relock_at = cycle + relock;
      end
      if (hold_left > 0) begin
        hold_left--;
        if (hold_left == 0) begin
          hold = 1'b0;
          lock = 1'b0;
          relock_at = cycle + relock;
        end
      end

      for (int k = -1; k < Events; k++) begin
        if (k < 0) begin
          if (random_rate == 0 || $unsigned($random(seed)) % 1000 >= random_rate) continue;
          kind = 1 + $unsigned($random(seed)) % 9;
          value = $unsigned($random(seed)) % 4096;
          case (kind)
            Hold: value = 10 + value % 300;
            DivWrite: value = value % 3;
            Code: value = value % 1024;
            Jump: value = 700 + value % 700;
            default: value = value % 2;
          endcase
          // random disables are short, so the line spends most of the run enabled
          if (kind == Enable && !value) enable_back = cycle + 1 + $unsigned($random(seed)) % 50;
          if (kind == StrobeEnable && !value) strobe_back = cycle + 1 + $unsigned($random(seed)) % 50;
        end else begin
          if (event_at[k] != cycle) continue;
          kind = event_kind[k];
          value = event_value[k];
        end
        case (kind)
          Hold: if (!hold && enable) begin
            hold = 1'b1;
            hold_left = value;
          end
          Drop: if (!hold && lock) begin
            lock = 1'b0;
            relock_at = cycle + relock;
          end
          DivWrite: begin
            restart = div_sel != 2'(value);
            div_sel = 2'(value);
            if (restart) fall_at = cycle + 1;
          end
          Enable: begin
            enable = 1'(value);
            fall_at = cycle + 1;
          end
          StrobeEnable: strobe_enable = 1'(value);
          Skip: skip = 1'(value);
          Code: preset_code = 10'(value);
          Restart: begin
            restart = 1'b1;
            fall_at = cycle + 1;
          end
          Jump: scale = value / 1000.0;
          default: ;
        endcase
      end

      // line and detector: the code shown latency edges ago, against the period that div_sel gives
      codes.push_back(int'(c));
      ranges.push_back(int'(r));
      delay = line_delay(10'(codes.pop_front()), 2'(ranges.pop_front()));
      if (jitter > 0.0) delay = delay + jitter * (($unsigned($random(seed)) % 2001) / 1000.0 - 1.0);
      target = period(div_sel);
      folded = delay - 2.0 * target * $floor(delay / (2.0 * target));
      late = delay > target;
      far = delay < target * 2.0 / 3.0 || delay > target * 4.0 / 3.0;
      over = folded > target;
      if ($unsigned($random(seed)) % 1000 < flip) late = !late;

      #(Period / 2) ref_clk = 1'b1;
      #1;
      $display("edge %0d late %0d far %0d over %0d lock %0d hold %0d restart %0d enable %0d strobe_enable %0d skip %0d preset %0d select %0d state %0d code %0d range %0d qlock %0d decisions %0d delay %0.3f period %0.3f",
               cycle, late, far, over, lock, hold, restart, enable, strobe_enable, skip, preset_code, div_sel,
               state, c, r, qlock, decisions, delay, target);
      #(Period / 2 - 1) ref_clk = 1'b0;
    end
    $display("done");
    $finish;
  end

endmodule

module tb_strobe_logic;

  localparam int Period = 2500;
  localparam int Writes = 8;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic        half = 1'b0;
  logic        late = 1'b0;
  logic        far = 1'b0;
  logic        over = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;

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

  int          cycles, target, read_address, strobe_skip, strobe_code, strobe_enable;
  int          write_at [Writes];
  int          write_address [Writes];
  int          write_data [Writes];

  // a preset start at the pll's own frequency, at w = 8 so that the first lock window opens after the release
  wootick_logic dut (
      .ref_clk, .rst_n, .early, .div, .half, .hold(1'b0),
      .preset_skip(1'b1), .preset_band(3'd3), .preset_code(10'd512), .preset_weight(4'd3),
      .preset_adapt_off(8'd0), .preset_ki(4'd1), .preset_kr(4'd6), .div_sel(2'd1),
      .late, .far, .over, .strobe_enable(1'(strobe_enable)), .strobe_skip(1'(strobe_skip)),
      .strobe_code(10'(strobe_code)),
      .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .t, .l, .h0, .h1, .g, .s0, .s1, .fast, .en, .lock, .dac_code, .acc_code, .weight_exp,
      .r, .c, .qlock, .strobe_state
  );

  // one divided edge and the four half-rate edges of ÷8 each cycle, clear of the falling edge
  always @(posedge ref_clk) begin
    fork
      begin
        #300 div = 1'b1;
        #100 div = 1'b0;
      end
      begin
        #300 half = 1'b1;
        #100 half = 1'b0;
      end
      begin
        #925 half = 1'b1;
        #100 half = 1'b0;
      end
      begin
        #1550 half = 1'b1;
        #100 half = 1'b0;
      end
      begin
        #2175 half = 1'b1;
        #100 half = 1'b0;
      end
    join_none
  end

  initial begin
    string text;
    int    written;

    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
    if (!$value$plusargs("target=%d", target)) target = 600;
    if (!$value$plusargs("read=%d", read_address)) read_address = 'h14;
    if (!$value$plusargs("strobe_enable=%d", strobe_enable)) strobe_enable = 1;
    if (!$value$plusargs("strobe_skip=%d", strobe_skip)) strobe_skip = 0;
    if (!$value$plusargs("strobe_code=%d", strobe_code)) strobe_code = 1023;
    // a write is +writeN=EDGE,ADDRESS,DATA with address and data in hex
    for (int k = 0; k < Writes; k++) begin
      write_at[k] = -1;
      write_address[k] = 0;
      write_data[k] = 0;
      if ($value$plusargs($sformatf("write%0d=%%s", k), text))
        void'($sscanf(text, "%d,%h,%h", write_at[k], write_address[k], write_data[k]));
    end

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

    for (int cycle = 0; cycle < cycles; cycle++) begin
      #(Period / 2);
      ref_clk = 1'b1;
      #1;
      written = -1;
      for (int k = 0; k < Writes; k++) if (write_at[k] == cycle) written = k;
      $display("edge %0d late %0d far %0d over %0d write %0d %0d pll %0d lock %0d select %0d strobe %0d code %0d range %0d qlock %0d prdata %0d pslverr %0d address %0d",
               cycle, late, far, over, written >= 0 ? write_address[written] : -1,
               written >= 0 ? write_data[written] : 0, dut.state, lock, {s1, s0}, strobe_state, c, r, qlock,
               prdata, pslverr, paddr);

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
        penable = 1'b1;
        paddr = 8'(read_address);
      end

      // a line whose delay crosses one period at code target, far beyond 128 codes of it
      late = int'(c) < target;
      far = int'(c) < target - 128 || int'(c) > target + 128;
      over = int'(c) < target;
      early = cycle % 2;
      #(Period / 2 - 1) ref_clk = 1'b0;
    end
    $display("done");
    $finish;
  end

endmodule
