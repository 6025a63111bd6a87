module wootick_synchroniser (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic clear,
    input  logic value,
    output logic synced
);

  logic first;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 1'b0;
      synced <= 1'b0;
    end else if (clear) begin
      first  <= 1'b0;
      synced <= 1'b0;
    end else begin
      first  <= value;
      synced <= first;
    end
  end

endmodule
