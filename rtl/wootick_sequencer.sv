module wootick_sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        running,
    input  logic        enable,
    input  logic        skip,
    input  logic        restart,
    input  logic        hold,
    input  logic [1:0]  div_sel,
    input  logic [2:0]  preset_band,
    input  logic [9:0]  preset_code,
    input  logic [11:0] edge_count,
    input  logic [8:0]  half_count,
    input  logic [17:0] acc_q,
    input  logic [3:0]  weight_q,
    input  logic        boost_q,
    output logic [2:0]  state,
    output logic [2:0]  band,
    output logic        fast,
    output logic        lock,
    output logic        error,
    output logic        hold_miss,
    output logic [7:0]  loss_count,
    output logic        loop_run,
    output logic        acc_load,
    output logic [17:0] acc_value,
    output logic        acquire_start,
    output logic        acquire_adaptive
);

  localparam logic [2:0] Off = 3'd0;
  localparam logic [2:0] Bias = 3'd1;
  localparam logic [2:0] Search = 3'd2;
  localparam logic [2:0] Step = 3'd3;
  localparam logic [2:0] Acquire = 3'd4;
  localparam logic [2:0] Track = 3'd5;
  localparam logic [2:0] Hold = 3'd6;
  localparam logic [2:0] Fail = 3'd7;

  localparam logic [1:0] Check = 2'd0;
  localparam logic [1:0] Low = 2'd1;
  localparam logic [1:0] High = 2'd2;
  localparam logic [1:0] Divide = 2'd3;

  // the bias settles to 0.1 % within 140 ns at worst (ss, and ss at 0 C with R +15 %)
  localparam logic [9:0] BiasCycles = 10'd64;
  // a count reads its counter 2.5 cycles late, so opening the window 11 edges after a code change
  // leaves the oscillator 8 cycles to settle
  localparam logic [9:0] SettleEdges = 10'd11;
  localparam logic [9:0] FinalCycles = 10'd32;
  localparam logic [9:0] LockCount = 10'd64;
  localparam logic [9:0] HoldLast = 10'd1023;
  localparam logic [11:0] HoldLow = 12'd1022;
  localparam logic [11:0] HoldHigh = 12'd1026;
  localparam logic [9:0] DivideSteps = 10'd18;
  localparam logic [7:0] LossMax = 8'hff;
  localparam logic [1:0] RetryLimit = 2'd2;
  localparam logic [9:0] WatchLast = 10'd1023;
  // a reachable target holds acc on a rail while its phase slews at the margin the rail leaves, in the
  // model for up to 242 decisions with the target 8 lsb inside
  localparam logic [7:0] RailLast = 8'd255;
  // in the model a settled loop's acc swung by at most 2 lsb over a window even at twice the estimated noise,
  // while gains written far too high move it by 16 lsb or more a decision
  localparam logic [9:0] SwingLast = 10'd16;
  localparam logic [3:0] LockWeightLast = 4'd2;

  // bands lie 12 to 16.5 % apart with a fine range of 23 %, so the lower band overlaps the next from
  // code 534 to 734 up to 1023, with centres from 773 to 877. the counts err towards the lower band,
  // and lsb field 16 keeps the count code away from a unit switching point
  localparam logic [17:0] CentreCode = 18'(848 * 256);
  localparam logic [17:0] LowCode = 18'(256 * 256);
  localparam logic [17:0] HighCode = 18'(768 * 256);
  localparam logic [17:0] StepBase = 18'(256 * 256);
  localparam logic [17:0] CodeMax = 18'(1023 * 256);

  logic [2:0]  state_q, state_d;
  logic [2:0]  band_q, band_d;
  logic [9:0]  timer_q, timer_d;
  logic [11:0] window_start_q, window_start_d;
  logic [1:0]  bit_q, bit_d;
  logic [2:0]  result_q, result_d;
  logic [1:0]  phase_q, phase_d;
  logic [8:0]  count_low_q, count_low_d;
  logic [8:0]  divisor_q, divisor_d;
  logic [9:0]  remainder_q, remainder_d;
  logic [17:0] quotient_q, quotient_d;
  logic        negative_q, negative_d;
  logic        fast_q, fast_d;
  logic        lock_q, lock_d;
  logic        error_q, error_d;
  logic        hold_miss_q, hold_miss_d;
  logic [7:0]  loss_count_q, loss_count_d;
  logic [1:0]  retries_q, retries_d;
  logic        down_q, down_d;
  logic [9:0]  watch_q, watch_d;
  logic [7:0]  rail_q, rail_d;
  logic        qualified_q, qualified_d;
  logic        watched_q, watched_d;
  logic [9:0]  acc_high_q, acc_high_d;
  logic [9:0]  acc_low_q, acc_low_d;

  logic [11:0] count;
  logic [8:0]  half_window;
  logic [9:0]  length;
  logic [8:0]  expected;
  logic [8:0]  search_expected;
  logic [8:0]  final_expected;
  logic [9:0]  search_cycles;
  logic        window_open;
  logic        window_close;
  logic        higher;
  logic [9:0]  difference;
  logic [9:0]  offset;
  logic [8:0]  magnitude;
  logic        offset_negative;
  logic        subtract;
  logic [19:0] stepped;
  logic        below_rail;
  logic        above_rail;
  logic        may_lower;
  logic        may_raise;
  logic        rising_slope;
  logic        too_far;
  logic        unusable;
  logic [17:0] stepped_code;
  logic [8:0]  slope;
  logic        at_rail;
  logic        at_low_rail;
  logic        low_half;
  logic        false_lock;
  logic        resting;
  logic        timeout;
  logic [9:0]  acc_code;
  logic [9:0]  window_high;
  logic [9:0]  window_low;
  logic        wide;
  logic [9:0]  entry_code;
  logic        begin_search;
  logic        search_again;
  logic        begin_preset;
  logic        begin_acquire;
  logic        begin_step;
  logic        begin_retry;
  logic        retry_down;
  logic        watchdog;
  logic [2:0]  step_band;
  logic        failed;

  // half-rate edges a cycle are ratio / 2, and each search count expects at least 64 of them
  always_comb begin
    case (div_sel)
      2'd0: begin
        search_cycles   = 10'd22;
        search_expected = 9'd66;
        final_expected  = 9'd96;
      end
      2'd1: begin
        search_cycles   = 10'd16;
        search_expected = 9'd64;
        final_expected  = 9'd128;
      end
      default: begin
        search_cycles   = 10'd13;
        search_expected = 9'd65;
        final_expected  = 9'd160;
      end
    endcase
  end

  assign count = edge_count - window_start_q;
  assign half_window = half_count - window_start_q[8:0];
  assign length = state_q == Search && bit_q != 2'd0 ? search_cycles : FinalCycles;
  assign expected = state_q == Search && bit_q != 2'd0 ? search_expected : final_expected;
  assign window_open = timer_q == SettleEdges - 10'd1;
  assign window_close = timer_q == SettleEdges - 10'd1 + length;

  // frequency step operands
  assign difference = {1'b0, half_window} - {1'b0, count_low_q};
  assign offset = {1'b0, final_expected} - {1'b0, count_low_q};
  assign offset_negative = offset[9];
  assign magnitude = offset_negative ? 9'(-offset) : offset[8:0];
  assign subtract = remainder_q >= {1'b0, divisor_q};
  assign quotient_d = phase_q == Divide ? {quotient_q[16:0], subtract} : 18'd0;
  assign stepped = negative_q ? 20'(StepBase) - 20'(quotient_d) : 20'(StepBase) + 20'(quotient_d);
  assign below_rail = stepped[19] || stepped == 20'd0;
  assign above_rail = !stepped[19] && stepped >= 20'(CodeMax);
  assign stepped_code = stepped[17:0];
  assign slope = difference[8:0];

  // the quotient must stay below 2, or the step would leave acc on a rail
  assign rising_slope = !difference[9] && difference != 10'd0;
  assign too_far = {1'b0, magnitude} >= {slope, 1'b0};
  assign unusable = !rising_slope || too_far;

  // retries keep one direction, so two bands that each put the target near their shared end
  // cannot hand it back and forth
  assign may_lower = band_q != 3'd0 && (retries_q == 2'd0 || (down_q && retries_q != RetryLimit));
  assign may_raise = band_q != 3'd7 && (retries_q == 2'd0 || (!down_q && retries_q != RetryLimit));

  // swing of acc's integer part over the lock window so far
  assign acc_code = acc_q[17:8];
  assign window_high = acc_code > acc_high_q ? acc_code : acc_high_q;
  assign window_low = acc_code < acc_low_q ? acc_code : acc_low_q;
  assign wide = window_high - window_low > SwingLast;

  // the first lock window opens on the acc that acquisition starts from
  assign entry_code = acc_load ? acc_value[17:8] : acc_code;

  assign at_low_rail = acc_q == 18'd0;
  assign at_rail = at_low_rail || acc_q == CodeMax;
  assign low_half = acc_q < 18'(512 * 256);

  always_comb begin
    state_d          = state_q;
    band_d           = band_q;
    timer_d          = timer_q + 10'd1;
    window_start_d   = window_start_q;
    bit_d            = bit_q;
    result_d         = result_q;
    phase_d          = phase_q;
    count_low_d      = count_low_q;
    divisor_d        = divisor_q;
    remainder_d      = remainder_q;
    negative_d       = negative_q;
    lock_d           = lock_q;
    error_d          = error_q;
    hold_miss_d      = hold_miss_q;
    loss_count_d     = loss_count_q;
    retries_d        = retries_q;
    down_d           = down_q;
    watch_d          = watch_q;
    rail_d           = rail_q;
    qualified_d      = qualified_q;
    watched_d        = watched_q;
    acc_high_d       = window_high;
    acc_low_d        = window_low;
    higher           = 1'b0;
    loop_run         = 1'b0;
    acc_load         = 1'b0;
    acc_value        = CentreCode;
    acquire_start    = 1'b0;
    acquire_adaptive = 1'b0;
    false_lock       = 1'b0;
    resting          = 1'b0;
    timeout          = 1'b0;
    begin_search     = 1'b0;
    search_again     = 1'b0;
    begin_preset     = 1'b0;
    begin_acquire    = 1'b0;
    begin_step       = 1'b0;
    begin_retry      = 1'b0;
    retry_down       = 1'b0;
    watchdog         = 1'b0;
    step_band        = band_q;
    failed           = 1'b0;

    if (!enable) begin
      state_d = Off;
      lock_d  = 1'b0;
    end else if (state_q == Off) begin
      // the bias starts from zero, so every start through enable waits for it on the bypass. a preset
      // start shows its band and code from here, so the legs switch while fast is high
      error_d     = 1'b0;
      hold_miss_d = 1'b0;
      lock_d      = 1'b0;
      state_d     = Bias;
      timer_d     = 10'd0;
      if (skip) begin
        band_d    = preset_band;
        acc_load  = 1'b1;
        acc_value = {preset_code, 8'd0};
      end
    end else if (restart && state_q != Bias) begin
      error_d     = 1'b0;
      hold_miss_d = 1'b0;
      lock_d      = 1'b0;
      if (skip) begin_preset = 1'b1;
      else begin_search = 1'b1;
    end else begin
      case (state_q)
        // a restart during the wait leaves it to run out
        Bias: begin
          if (timer_q == BiasCycles - 10'd1) begin
            if (skip) begin_preset = 1'b1;
            else begin_search = 1'b1;
          end
        end

        // successive approximation, each count taken on the lower band of the boundary
        Search: begin
          if (retries_q != 2'd0) begin
            // settling after a retry's band change, band and first code already set
            if (timer_q == SettleEdges - 10'd1) begin
              state_d = Step;
              timer_d = 10'd0;
            end
          end else begin
            if (window_open) window_start_d = {3'd0, half_count};
            if (window_close) begin
              higher   = half_window < expected;
              result_d = result_q | (3'(higher) << bit_q);
              timer_d  = 10'd0;
              if (bit_q == 2'd0) begin
                begin_step = 1'b1;
                step_band  = result_d;
              end else begin
                bit_d  = bit_q - 2'd1;
                band_d = result_d | ((3'd1 << (bit_q - 2'd1)) - 3'd1);
              end
            end
          end
        end

        Step: begin
          if (phase_q == Divide) begin
            remainder_d = (remainder_q - (subtract ? {1'b0, divisor_q} : 10'd0)) << 1;
            if (timer_q == DivideSteps - 10'd1) begin
              phase_d  = Check;
              acc_load = 1'b1;
              // only a result on or beyond a rail moves the band. a result close to a rail mostly comes from
              // a target inside the band, and the watchdog takes the rare one that lies beyond it
              if (below_rail && may_lower) begin
                begin_retry = 1'b1;
                retry_down  = 1'b1;
              end else if (above_rail && may_raise) begin
                begin_retry = 1'b1;
              end else if (below_rail) begin
                // band 0 passed the range check, so its target lies within a count of code 0
                acc_value     = 18'd0;
                failed        = band_q != 3'd0;
                begin_acquire = band_q == 3'd0;
              end else if (above_rail) begin
                acc_value     = CodeMax;
                failed        = band_q != 3'd7;
                begin_acquire = band_q == 3'd7;
              end else begin
                acc_value     = stepped_code;
                begin_acquire = 1'b1;
              end
            end
          end else begin
            if (window_open) window_start_d = {3'd0, half_count};
            if (window_close) begin
              timer_d = 10'd0;
              case (phase_q)
                Check: begin
                  if ((band_q == 3'd0 && half_window > final_expected)
                      || (band_q == 3'd7 && half_window < final_expected))
                    failed = 1'b1;
                  else begin
                    phase_d   = Low;
                    acc_load  = 1'b1;
                    acc_value = LowCode;
                  end
                end
                Low: begin
                  count_low_d = half_window;
                  phase_d     = High;
                  acc_load    = 1'b1;
                  acc_value   = HighCode;
                end
                default: begin
                  // a quotient of 2 or more puts the target over 1024 codes from code 256
                  if (rising_slope && too_far && (offset_negative ? may_lower : may_raise)) begin
                    begin_retry = 1'b1;
                    retry_down  = offset_negative;
                  end else if (unusable) failed = 1'b1;
                  else begin
                    phase_d     = Divide;
                    divisor_d   = slope;
                    remainder_d = {1'b0, magnitude};
                    negative_d  = offset_negative;
                  end
                end
              endcase
            end
          end
        end

        Acquire: begin
          if (hold) begin
            state_d        = Hold;
            window_start_d = edge_count;
            timer_d        = 10'd0;
            hold_miss_d    = 1'b0;
          end else begin
            loop_run = 1'b1;
            watch_d  = watch_q + 10'd1;
            rail_d   = at_rail ? rail_q + 8'd1 : 8'd0;

            // a window restarts while w is above 4, so it closes on 64 edges at w <= 4
            if (weight_q > LockWeightLast) begin
              window_start_d = edge_count;
              timer_d        = 10'd0;
              qualified_d    = 1'b0;
              acc_high_d     = acc_code;
              acc_low_d      = acc_code;
            end else if (timer_q == LockCount - 10'd1) begin
              window_start_d = edge_count;
              timer_d        = 10'd0;
              false_lock     = count != 12'(LockCount);
              qualified_d    = !false_lock;
              acc_high_d     = acc_code;
              acc_low_d      = acc_code;
            end

            resting = at_rail && rail_q == RailLast;
            timeout = watch_q == WatchLast;

            // the boost returns alongside the window, so lock follows whichever ends later
            if (false_lock || resting || timeout) watchdog = 1'b1;
            else if (qualified_d && !boost_q) begin
              state_d = Track;
              lock_d  = 1'b1;
            end
          end
        end

        Track: begin
          if (hold) begin
            state_d        = Hold;
            window_start_d = edge_count;
            timer_d        = 10'd0;
            hold_miss_d    = 1'b0;
          end else begin
            loop_run = 1'b1;
            if (timer_q == LockCount - 10'd1) begin
              window_start_d = edge_count;
              timer_d        = 10'd0;
              acc_high_d     = acc_code;
              acc_low_d      = acc_code;
            end
            if ((timer_q == LockCount - 10'd1 && count != 12'(LockCount)) || wide) begin
              loss_count_d = loss_count_q == LossMax ? loss_count_q : loss_count_q + 8'd1;
              begin_search = 1'b1;
            end
          end
        end

        Hold: begin
          if (!hold) begin
            state_d          = Acquire;
            lock_d           = 1'b0;
            acquire_start    = 1'b1;
            acquire_adaptive = 1'b1;
            window_start_d   = edge_count;
            timer_d          = 10'd0;
            watch_d          = 10'd0;
            rail_d           = 8'd0;
            qualified_d      = 1'b0;
            watched_d        = 1'b0;
          end else if (timer_q == HoldLast) begin
            window_start_d = edge_count;
            timer_d        = 10'd0;
            if (count < HoldLow || count > HoldHigh) hold_miss_d = 1'b1;
          end
        end

        default: ;
      endcase
    end

    // an acquisition that neither locks nor settles gets one more calibration: a false lock searches
    // again, and acc resting on a rail or no lock within 1024 cycles steps again in the next band
    if (watchdog) begin
      if (watched_q) failed = 1'b1;
      else if (false_lock) begin
        search_again = 1'b1;
        begin_search = 1'b1;
      end else begin
        retry_down = resting ? at_low_rail : low_half;
        if (retry_down ? band_q == 3'd0 : band_q == 3'd7) failed = 1'b1;
        else begin_retry = 1'b1;
      end
    end

    if (failed) begin
      state_d = Fail;
      error_d = 1'b1;
      lock_d  = 1'b0;
    end

    // a retry moves one band and shows search
    if (begin_retry) begin
      state_d   = Search;
      step_band = retry_down ? band_q - 3'd1 : band_q + 3'd1;
      retries_d = watchdog ? 2'd1 : retries_q + 2'd1;
      down_d    = retry_down;
      watched_d = watched_q || watchdog;
      timer_d   = 10'd0;
      loop_run  = 1'b0;
    end

    if (begin_step) state_d = Step;

    if (begin_step || begin_retry) begin
      band_d   = step_band;
      acc_load = 1'b1;
      if (step_band == 3'd0) begin
        phase_d   = Check;
        acc_value = 18'd0;
      end else if (step_band == 3'd7) begin
        phase_d   = Check;
        acc_value = CodeMax;
      end else begin
        phase_d   = Low;
        acc_value = LowCode;
      end
    end

    if (begin_search) begin
      state_d   = Search;
      band_d    = 3'd3;
      bit_d     = 2'd2;
      result_d  = 3'd0;
      phase_d   = Check;
      retries_d = 2'd0;
      down_d    = 1'b0;
      watched_d = search_again;
      timer_d   = 10'd0;
      lock_d    = 1'b0;
      loop_run  = 1'b0;
      acc_load  = 1'b1;
      acc_value = CentreCode;
    end

    if (begin_preset || begin_acquire) begin
      state_d          = Acquire;
      acquire_start    = 1'b1;
      acquire_adaptive = begin_acquire;
      acc_load         = 1'b1;
      window_start_d   = edge_count;
      timer_d          = 10'd0;
      watch_d          = 10'd0;
      rail_d           = 8'd0;
      qualified_d      = 1'b0;
    end

    if (begin_preset) begin
      band_d    = preset_band;
      acc_value = {preset_code, 8'd0};
      watched_d = 1'b0;
    end

    // fast is high in off, so the filter discharges through the bypass and not the resistor. it stays high
    // in the step until its first window opens, so a band change settles on the fast filter and the charge
    // injected as fast falls is taken up by the counts that follow
    fast_d = state_d == Off || state_d == Bias || state_d == Search || (state_d == Step && fast_q && !(state_q == Step && window_open));
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= Off;
      band_q         <= 3'd0;
      timer_q        <= 10'd0;
      window_start_q <= 12'd0;
      bit_q          <= 2'd2;
      result_q       <= 3'd0;
      phase_q        <= Check;
      count_low_q    <= 9'd0;
      divisor_q      <= 9'd0;
      remainder_q    <= 10'd0;
      quotient_q     <= 18'd0;
      negative_q     <= 1'b0;
      retries_q      <= 2'd0;
      down_q         <= 1'b0;
      watch_q        <= 10'd0;
      rail_q         <= 8'd0;
      qualified_q    <= 1'b0;
      watched_q      <= 1'b0;
      acc_high_q     <= 10'd0;
      acc_low_q      <= 10'd0;
      fast_q         <= 1'b0;
      lock_q         <= 1'b0;
      error_q        <= 1'b0;
      hold_miss_q    <= 1'b0;
      loss_count_q   <= 8'd0;
    end else if (!running) begin
      state_q        <= !enable ? Off : skip ? Acquire : Bias;
      band_q         <= preset_band;
      timer_q        <= 10'd0;
      window_start_q <= 12'd0;
      bit_q          <= 2'd2;
      result_q       <= 3'd0;
      phase_q        <= Check;
      count_low_q    <= 9'd0;
      divisor_q      <= 9'd0;
      remainder_q    <= 10'd0;
      quotient_q     <= 18'd0;
      negative_q     <= 1'b0;
      retries_q      <= 2'd0;
      down_q         <= 1'b0;
      watch_q        <= 10'd0;
      rail_q         <= 8'd0;
      qualified_q    <= 1'b0;
      watched_q      <= 1'b0;
      acc_high_q     <= preset_code;
      acc_low_q      <= preset_code;
      fast_q         <= !(enable && skip);
      lock_q         <= 1'b0;
      error_q        <= 1'b0;
      hold_miss_q    <= 1'b0;
      loss_count_q   <= 8'd0;
    end else begin
      state_q        <= state_d;
      band_q         <= band_d;
      timer_q        <= timer_d;
      window_start_q <= window_start_d;
      bit_q          <= bit_d;
      result_q       <= result_d;
      phase_q        <= phase_d;
      count_low_q    <= count_low_d;
      divisor_q      <= divisor_d;
      remainder_q    <= remainder_d;
      quotient_q     <= quotient_d;
      negative_q     <= negative_d;
      retries_q      <= retries_d;
      down_q         <= down_d;
      watch_q        <= watch_d;
      rail_q         <= rail_d;
      qualified_q    <= qualified_d;
      watched_q      <= watched_d;
      acc_high_q     <= acquire_start ? entry_code : acc_high_d;
      acc_low_q      <= acquire_start ? entry_code : acc_low_d;
      fast_q         <= fast_d;
      lock_q         <= lock_d;
      error_q        <= error_d;
      hold_miss_q    <= hold_miss_d;
      loss_count_q   <= loss_count_d;
    end
  end

  assign state      = state_q;
  assign band       = band_q;
  assign fast       = fast_q;
  assign lock       = lock_q;
  assign error      = error_q;
  assign hold_miss  = hold_miss_q;
  assign loss_count = loss_count_q;

endmodule
