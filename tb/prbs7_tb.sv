// Checker and generator test: words from stimulus.hex into prbs7_chk, generator words out.
`timescale 1ns/1ps
module prbs7_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word = '0;
  logic        count = 1'b0;
  logic        clear = 1'b0;
  logic        bad_even, bad_odd, bad_word, locked;
  logic [7:0]  errors;
  logic [6:0]  state = 7'h7f;
  logic [16:0] bits;
  logic [6:0]  next15, next16;
  logic [15:0] stimulus [1024];
  int          words;

  prbs7_chk u_chk (.clk, .rst_n, .word, .count, .clear, .bad_even, .bad_odd, .bad_word, .locked, .errors);
  prbs7_gen u_gen (.state, .bits, .next15, .next16);

  always #0.5 clk = ~clk;

  initial begin
    if (!$value$plusargs("words=%d", words)) words = 0;
    if (words > 0) $readmemh("stimulus.hex", stimulus, 0, words - 1);
    for (int i = 0; i < 4; i++) begin
      #1 $display("gen %04h", bits[15:0]);
      state = next16;
    end
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    for (int i = 0; i < words; i++) begin
      @(negedge clk) word = stimulus[i];
      count = 1'b1;
      #0.1 $display("word %0d bad %0d %0d %0d locked %0d", i, bad_even, bad_odd, bad_word, locked);
    end
    @(negedge clk) count = 1'b0;
    @(negedge clk) $display("errors %0d", errors);
    $finish;
  end

endmodule
