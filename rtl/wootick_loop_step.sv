module wootick_loop_step #(
    parameter logic Early = 1'b0
) (
    input  logic        adaptive,
    input  logic        seen,
    input  logic        early_q,
    input  logic [3:0]  weight_preset,
    input  logic [3:0]  weight_q,
    input  logic [3:0]  run_q,
    input  logic [1:0]  doublings_q,
    input  logic [8:0]  return_count_q,
    input  logic        boost_q,
    input  logic        slewing_q,
    input  logic        short_return,
    input  logic        opening,
    input  logic [17:0] acc_q,
    input  logic [7:0]  residue_q,
    input  logic [3:0]  ki_exp,
    input  logic [3:0]  kr_exp,
    output logic [3:0]  weight_d,
    output logic [3:0]  run_d,
    output logic [1:0]  doublings_d,
    output logic [8:0]  return_count_d,
    output logic        boost_d,
    output logic        slewing_d,
    output logic [17:0] acc_d,
    output logic [7:0]  residue_d,
    output logic [9:0]  dac_code,
    output logic [30:0] units,
    output logic [4:0]  binary,
    output logic        half0,
    output logic        half1
);

  logic [17:0] code;
  logic        early;

  assign early = Early;

  wootick_gain_adapt gain_adapt (
      .early,
      .adaptive,
      .seen,
      .early_q,
      .weight_preset,
      .weight_q,
      .run_q,
      .doublings_q,
      .return_count_q,
      .boost_q,
      .slewing_q,
      .short_return,
      .opening,
      .weight_d,
      .run_d,
      .doublings_d,
      .return_count_d,
      .boost_d,
      .slewing_d
  );

  wootick_loop_filter loop_filter (
      .early,
      .acc_q,
      .weight_exp(weight_d),
      .boost(boost_d),
      .ki_exp,
      .kr_exp,
      .acc_d,
      .code
  );

  wootick_sigma_delta sigma_delta (
      .code,
      .residue_q,
      .residue_d,
      .dac_code
  );

  wootick_dac_decoder dac_decoder (
      .code(dac_code),
      .units,
      .binary,
      .half0,
      .half1
  );

endmodule
