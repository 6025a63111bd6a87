module wootick_dac_decoder (
    input  logic [9:0]  code,
    output logic [30:0] units,
    output logic [4:0]  binary,
    output logic        half0,
    output logic        half1
);

  logic [4:0] msb;
  logic [4:0] lsb;
  logic [4:0] unit_count;

  assign msb = code[9:5];
  assign lsb = code[4:0];

  // half sources move the binary field so that an msb unit switches only at lsb 7 to 8
  always_comb begin
    if (lsb >= 5'd8 && lsb <= 5'd23) begin
      binary     = lsb;
      half1      = 1'b0;
      half0      = 1'b1;
      unit_count = msb;
    end else if (lsb >= 5'd24) begin
      binary     = lsb - 5'd16;
      half1      = 1'b1;
      half0      = 1'b1;
      unit_count = msb;
    end else if (msb != 5'd0) begin
      binary     = lsb + 5'd16;
      half1      = 1'b1;
      half0      = 1'b1;
      unit_count = msb - 5'd1;
    end else begin
      binary     = lsb + 5'd16;
      half1      = 1'b0;
      half0      = 1'b0;
      unit_count = 5'd0;
    end
  end

  always_comb begin
    for (int k = 0; k < 31; k++) units[k] = (unit_count > 5'(k));
  end

endmodule
