module wootick_edge_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        running,
    input  logic        div,
    output logic [11:0] count
);

  logic [11:0] gray_q;
  logic [11:0] captured_q;
  logic [11:0] sync_q;
  logic [11:0] synced_q;

  function automatic logic [11:0] to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int k = 10; k >= 0; k--) binary[k] = binary[k+1] ^ gray[k];
    return binary;
  endfunction

  function automatic logic [11:0] to_gray(input logic [11:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // div domain. the release of rst_n is not synchronised here, because the first step from zero
  // changes one bit, so a release on a div edge can only drop that edge
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) gray_q <= 12'd0;
    else gray_q <= to_gray(to_binary(gray_q) + 12'd1);
  end

  // in lock the div edges coincide with rising ref edges, so the capture is taken half a period away
  always_ff @(negedge ref_clk) captured_q <= gray_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_q   <= 12'd0;
      synced_q <= 12'd0;
    end else if (!running) begin
      sync_q   <= 12'd0;
      synced_q <= 12'd0;
    end else begin
      sync_q   <= captured_q;
      synced_q <= sync_q;
    end
  end

  assign count = to_binary(synced_q);

endmodule
