// Does not compile: the reset test must fail on it.
module block (input logic clk, input logic rst_n, input logic d, output logic q, output logic r)
  assign q = d;
endmodule
