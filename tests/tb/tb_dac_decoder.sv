`timescale 1ns / 1ps

module tb_dac_decoder;

  logic [9:0]  code;
  logic [30:0] units;
  logic [4:0]  binary;
  logic        half0;
  logic        half1;

  wootick_dac_decoder dut (
      .code,
      .units,
      .binary,
      .half0,
      .half1
  );

  initial begin
    for (int c = 0; c < 1024; c++) begin
      code = 10'(c);
      #1;
      $display("code %0d units %b binary %0d h0 %b h1 %b", code, units, binary, half0, half1);
    end
    $display("done");
    $finish;
  end

endmodule
