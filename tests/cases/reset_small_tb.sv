// Reset testbench of the small blocks, printing as tb/reset_tb.sv does.
`timescale 1ns/1ps
module reset_small_tb;
  logic clk = 1'b0, rst_n = 1'b0, d = 1'b0;
  wire  q, r;
  logic [1:0] unknown = '0;
  int   checks = 0;
  block dut (.*);
  always #0.5 clk = ~clk;
  always @(negedge clk) begin
    checks++;
    unknown |= {^r === 1'bx, ^q === 1'bx};
  end
  initial begin
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
