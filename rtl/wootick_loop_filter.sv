module wootick_loop_filter (
    input  logic        early,
    input  logic [17:0] acc_q,
    input  logic [3:0]  weight_exp,
    input  logic        boost,
    input  logic [3:0]  ki_exp,
    input  logic [3:0]  kr_exp,
    output logic [17:0] acc_d,
    output logic [17:0] code
);

  // codes carry 8 fraction bits and never pass 1023.0
  localparam logic [23:0] CodeMax = 24'(1023 * 256);
  localparam logic [3:0] GainExpMax = 4'd12;

  logic [3:0]  ki_limited;
  logic [3:0]  kr_limited;
  logic [4:0]  integral_shift;
  logic [4:0]  proportional_shift;
  logic [23:0] integral_step;
  logic [23:0] proportional_step;

  assign ki_limited = ki_exp > GainExpMax ? GainExpMax : ki_exp;
  assign kr_limited = kr_exp > GainExpMax ? GainExpMax : kr_exp;
  assign integral_shift = 5'(ki_limited) + 5'(weight_exp);
  assign proportional_shift = 5'(kr_limited) + 5'(weight_exp) + 5'(boost);
  assign integral_step = 24'd1 << integral_shift;
  assign proportional_step = 24'd1 << proportional_shift;

  function automatic logic [17:0] saturated_step(input logic [17:0] base, input logic [23:0] step,
                                                 input logic down);
    logic [23:0] sum;
    sum = 24'(base) + step;
    if (down) return step > 24'(base) ? 18'd0 : base - step[17:0];
    else return sum > CodeMax ? CodeMax[17:0] : sum[17:0];
  endfunction

  assign acc_d = saturated_step(acc_q, integral_step, early);
  assign code  = saturated_step(acc_d, proportional_step, early);

endmodule
