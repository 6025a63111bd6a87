module wootick_reset_sync (
    input  logic ref_clk,
    input  logic rst_n,
    output logic running
);

  logic first;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      first   <= 1'b0;
      running <= 1'b0;
    end else begin
      first   <= 1'b1;
      running <= first;
    end
  end

endmodule
