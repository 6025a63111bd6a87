module wootick_edge_counter #(
    parameter int Width = 12,
    parameter int TotalWidth = Width
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  running,
    input  logic                  clock,
    output logic [TotalWidth-1:0] count
);

  logic [Width-1:0] binary_q;
  logic [Width-1:0] gray_q;
  logic [Width-1:0] captured_q;
  logic [Width-1:0] sync_q;
  logic [Width-1:0] synced_q;
  logic [Width-1:0] read;

  function automatic logic [Width-1:0] to_binary(input logic [Width-1:0] gray);
    logic [Width-1:0] binary;
    binary[Width-1] = gray[Width-1];
    for (int k = Width - 2; k >= 0; k--) binary[k] = binary[k+1] ^ gray[k];
    return binary;
  endfunction

  // counted clock's domain. binary runs one edge ahead of the gray register, so the gray count is exact
  // and the only path in this domain is the incrementer. the release of rst_n is not synchronised here,
  // because a release on an edge can only leave the count an edge or two off, long before any window opens
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      binary_q <= Width'(1);
      gray_q   <= '0;
    end else begin
      binary_q <= binary_q + Width'(1);
      gray_q   <= binary_q ^ (binary_q >> 1);
    end
  end

  // in lock the counted edges coincide with rising ref edges, so the capture is taken half a period away
  always_ff @(negedge ref_clk) captured_q <= gray_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_q   <= '0;
      synced_q <= '0;
    end else if (!running) begin
      sync_q   <= '0;
      synced_q <= '0;
    end else begin
      sync_q   <= captured_q;
      synced_q <= sync_q;
    end
  end

  assign read = to_binary(synced_q);

  if (TotalWidth > Width) begin : total
    logic [Width-1:0]      previous_q;
    logic [TotalWidth-1:0] total_q;
    logic [Width-1:0]      step;

    // a short counter is read every cycle. fewer than 2^Width edges arrive between two reads, so their
    // difference is the number of edges in between and the total follows without a wrap
    assign step  = read - previous_q;
    assign count = total_q + TotalWidth'(step);

    always_ff @(posedge ref_clk or negedge rst_n) begin
      if (!rst_n) begin
        previous_q <= '0;
        total_q    <= '0;
      end else if (!running) begin
        previous_q <= '0;
        total_q    <= '0;
      end else begin
        previous_q <= read;
        total_q    <= count;
      end
    end
  end else begin : direct
    assign count = read;
  end

endmodule
