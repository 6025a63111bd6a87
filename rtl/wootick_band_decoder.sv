module wootick_band_decoder (
    input  logic [2:0] band,
    output logic [7:1] legs
);

  always_comb begin
    for (int k = 1; k <= 7; k++) legs[k] = (band >= 3'(k));
  end

endmodule
