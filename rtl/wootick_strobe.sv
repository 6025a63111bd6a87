module wootick_strobe (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        running,
    input  logic        enable,
    input  logic        skip,
    input  logic [9:0]  preset_code,
    input  logic [1:0]  div_sel,
    input  logic        lock,
    input  logic        hold,
    input  logic        restart,
    input  logic        late,
    input  logic        far,
    input  logic        over,
    output logic [1:0]  r,
    output logic [9:0]  c,
    output logic        qlock,
    output logic [2:0]  state,
    output logic [11:0] decisions
);

  localparam logic [2:0] Off = 3'd0;
  localparam logic [2:0] Wait = 3'd1;
  localparam logic [2:0] Coarse = 3'd2;
  localparam logic [2:0] Near = 3'd3;
  localparam logic [2:0] Track = 3'd4;
  localparam logic [2:0] Hold = 3'd5;
  localparam logic [2:0] Resume = 3'd6;

  // every search starts at the minimum delay, between a third of a period and one period, because a line
  // started long can lock near two periods
  localparam logic [9:0] MinimumDelay = 10'd1023;
  // at most an eighth of a period, so a coarse search from the minimum cannot step over the near band
  localparam logic [6:0] CoarseStep = 7'd64;
  // about a sixteenth of a period
  localparam logic [6:0] NearStep = 7'd32;
  // a preset may lie at most a third of a period above the minimum delay, or the line can settle near
  // two periods. the line reaches that at code 313 at worst (tt, divide by 6), so 384 leaves a margin
  localparam logic [9:0] PresetFloor = 10'd384;
  localparam logic [5:0] LockDecisions = 6'd32;
  localparam logic [2:0] RunLast = 3'd4;
  localparam logic [1:0] GroupLast = 2'd2;
  localparam logic [11:0] DecisionsMax = 12'hfff;

  logic [2:0]  state_q, state_d;
  logic [9:0]  code_q, code_d;
  logic [1:0]  range_q, range_d;
  logic        qlock_q, qlock_d;
  logic [11:0] decisions_q, decisions_d;
  logic [6:0]  step_q, step_d;
  logic        late_q, late_d;
  logic        seen_q, seen_d;
  logic [2:0]  run_q, run_d;
  logic [5:0]  count_q, count_d;
  logic [1:0]  group_q, group_d;
  logic [1:0]  votes_q, votes_d;
  logic [2:0]  resume_q, resume_d;

  logic [6:0]  step;
  logic        reversal;
  logic [2:0]  run;
  logic [1:0]  majority;
  logic [9:0]  preset;

  // saturating step of the code
  function automatic logic [9:0] moved(input logic [9:0] code, input logic [6:0] size, input logic up);
    if (up) return code > 10'd1023 - 10'(size) ? 10'd1023 : code + 10'(size);
    return code < 10'(size) ? 10'd0 : code - 10'(size);
  endfunction

  assign preset = preset_code < PresetFloor ? PresetFloor : preset_code;

  // near band: halve on a reversal of late, then step toward late
  assign reversal = seen_q && late != late_q;
  assign run = seen_q && !reversal ? (run_q > RunLast ? run_q : run_q + 3'd1) : 3'd1;
  assign majority = votes_q + 2'(late);

  always_comb begin
    state_d     = state_q;
    code_d      = code_q;
    range_d     = range_q;
    qlock_d     = qlock_q;
    decisions_d = decisions_q;
    step_d      = step_q;
    late_d      = late_q;
    seen_d      = seen_q;
    run_d       = run_q;
    count_d     = count_q;
    group_d     = group_q;
    votes_d     = votes_q;
    resume_d    = resume_q;
    step        = step_q;

    if (!enable) begin
      state_d = Off;
      code_d  = MinimumDelay;
      range_d = div_sel;
      qlock_d = 1'b0;
    end else if (restart || state_q == Off) begin
      state_d = Wait;
      code_d  = MinimumDelay;
      range_d = div_sel;
      qlock_d = 1'b0;
    end else begin
      case (state_q)
        // a preset start shows its code while it waits, so the line has settled there when the search starts
        Wait: begin
          code_d  = skip ? preset : MinimumDelay;
          range_d = div_sel;
          if (lock && !hold) begin
            decisions_d = 12'd0;
            seen_d      = 1'b0;
            run_d       = 3'd0;
            count_d     = 6'd0;
            group_d     = 2'd0;
            votes_d     = 2'd0;
            if (skip) begin
              state_d = Near;
              step_d  = NearStep;
            end else begin
              state_d = Coarse;
              step_d  = CoarseStep;
            end
          end
        end

        Coarse, Near, Track: begin
          if (hold) begin
            state_d  = Hold;
            resume_d = state_q;
          end else if (!lock) begin
            state_d = Wait;
            code_d  = MinimumDelay;
            qlock_d = 1'b0;
          end else begin
            decisions_d = decisions_q == DecisionsMax ? decisions_q : decisions_q + 12'd1;
            if (far && state_q == Track) begin
              state_d     = Coarse;
              code_d      = MinimumDelay;
              qlock_d     = 1'b0;
              step_d      = CoarseStep;
              decisions_d = 12'd0;
            end else if (far) begin
              state_d = Coarse;
              step_d  = CoarseStep;
              code_d  = moved(code_q, CoarseStep, over);
            end else if (state_q == Track) begin
              if (group_q == GroupLast) begin
                code_d  = moved(code_q, 7'd1, majority >= 2'd2);
                group_d = 2'd0;
                votes_d = 2'd0;
              end else begin
                group_d = group_q + 2'd1;
                votes_d = majority;
              end
            end else begin
              // the decision that leaves the coarse search is the first of the near band
              step    = state_q == Coarse ? NearStep : reversal && step_q != 7'd1 ? step_q >> 1 : step_q;
              code_d  = moved(code_q, step, late);
              state_d = Near;
              step_d  = step;
              late_d  = late;
              seen_d  = 1'b1;
              run_d   = state_q == Coarse ? 3'd1 : run;
              count_d = 6'd0;
              if (step == 7'd1 && state_q == Near) begin
                count_d = run > RunLast ? 6'd0 : count_q + 6'd1;
                if (count_d == LockDecisions) begin
                  state_d = Track;
                  qlock_d = 1'b1;
                  group_d = 2'd0;
                  votes_d = 2'd0;
                end
              end
            end
          end
        end

        Hold: begin
          if (!hold) begin
            state_d = Resume;
            qlock_d = 1'b0;
          end
        end

        // the lock flag falls at the release of hold, so the line stays frozen until it rises again
        Resume: begin
          if (hold) state_d = Hold;
          else if (lock) begin
            state_d = resume_q;
            qlock_d = resume_q == Track;
            seen_d  = 1'b0;
            run_d   = 3'd0;
            count_d = 6'd0;
            group_d = 2'd0;
            votes_d = 2'd0;
          end
        end

        default: state_d = Wait;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= Off;
      code_q      <= MinimumDelay;
      range_q     <= 2'd0;
      qlock_q     <= 1'b0;
      decisions_q <= 12'd0;
      step_q      <= CoarseStep;
      late_q      <= 1'b0;
      seen_q      <= 1'b0;
      run_q       <= 3'd0;
      count_q     <= 6'd0;
      group_q     <= 2'd0;
      votes_q     <= 2'd0;
      resume_q    <= Off;
    end else if (!running) begin
      state_q     <= enable ? Wait : Off;
      code_q      <= MinimumDelay;
      range_q     <= div_sel;
      qlock_q     <= 1'b0;
      decisions_q <= 12'd0;
      step_q      <= CoarseStep;
      late_q      <= 1'b0;
      seen_q      <= 1'b0;
      run_q       <= 3'd0;
      count_q     <= 6'd0;
      group_q     <= 2'd0;
      votes_q     <= 2'd0;
      resume_q    <= Off;
    end else begin
      state_q     <= state_d;
      code_q      <= code_d;
      range_q     <= range_d;
      qlock_q     <= qlock_d;
      decisions_q <= decisions_d;
      step_q      <= step_d;
      late_q      <= late_d;
      seen_q      <= seen_d;
      run_q       <= run_d;
      count_q     <= count_d;
      group_q     <= group_d;
      votes_q     <= votes_d;
      resume_q    <= resume_d;
    end
  end

  assign r         = range_q;
  assign c         = code_q;
  assign qlock     = qlock_q;
  assign state     = state_q;
  assign decisions = decisions_q;

endmodule
