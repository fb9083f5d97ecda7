// Every output of this block has a reset.
module block (input logic clk, input logic rst_n, input logic d, output logic q, output logic r);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= q ^ d;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 1'b0;
    else        r <= d;
endmodule
