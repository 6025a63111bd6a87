module wootick_sigma_delta (
    input  logic [17:0] code,
    input  logic [7:0]  residue_q,
    output logic [7:0]  residue_d,
    output logic [9:0]  dac_code
);

  logic [8:0]  sum;
  logic [10:0] rounded;

  assign sum       = {1'b0, residue_q} + {1'b0, code[7:0]};
  assign residue_d = sum[7:0];
  assign rounded   = {1'b0, code[17:8]} + {10'd0, sum[8]};
  assign dac_code  = rounded > 11'd1023 ? 10'd1023 : rounded[9:0];

endmodule
