// ckofs search of one lane and the calibration engine against slicer crossings placed in ph, with the sequencer's operations.
`timescale 1ns/1ps
module ckofs_search_tb;
  import dael_pkg::*;

  localparam real WIDTH = 3.0;     // half width of a crossing, ph codes

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [5:0]  op = OP_NOP;
  logic [2:0]  knob = K_PH, meas = M_ERR;
  logic [9:0]  arg = '0;
  logic        acc_clr = 1'b0, acc_en = 1'b0;
  logic [15:0] rx_word;
  logic [2:0]  rc;
  logic [4:0]  eg, trim_even, trim_odd;
  logic [5:0]  ofs, ph, ckofs;
  logic        ofs_s, ckofs_s, fail, misplaced;

  lane_engine dut (
    .clk, .rst_n, .ck_pol(1'b1),
    .op_in(op), .knob_in(knob), .meas_in(meas), .arg_in(arg), .acc_clr_in(acc_clr), .acc_en_in(acc_en),
    .rx_in(rx_word),
    .rc, .eg, .ofs, .ofs_s, .trim_even, .trim_odd, .ph, .ckofs, .ckofs_s, .fail, .misplaced
  );

  always #0.5 clk = ~clk;

  // FAR DATA
  logic [6:0]  state = 7'h35;
  logic [16:0] bits;
  logic [6:0]  next15, next16;
  prbs7_gen u_far (.state, .bits, .next15, .next16);
  always @(posedge clk) state <= next16;

  // CROSSINGS
  // The even crossing sits at ph even_at and repeats every ui codes; the odd one is skew codes from it,
  // moved by ratio ph codes a ckofs code. A slicer inside its crossing decides the inverted stream.
  real even_at, ui, skew, ratio;

  function automatic bit inside_crossing(real position, real centre, real period);
    real distance;
    distance = position - centre;
    distance = distance - period * $floor(distance / period + 0.5);
    return distance <= WIDTH && distance >= -WIDTH;
  endfunction

  function automatic int signed_ckofs();
    return ckofs_s ? -int'(ckofs) : int'(ckofs);
  endfunction

  always_comb begin
    rx_word = bits[15:0];
    if (inside_crossing(real'(ph), even_at, ui)) rx_word ^= 16'h5555;
    if (inside_crossing(real'(ph), even_at + skew + ratio * signed_ckofs(), ui)) rx_word ^= 16'hAAAA;
  end

  // SEQUENCER OPERATIONS
  // The knob is set before the operation and every pipeline of the lane settles after it, as the
  // sequencer leaves ENGINE_LAG, WINDOW_LAG and TRACK_LAG cycles, and the engine has written before the next.
  task automatic issue(input logic [5:0] code, input logic [2:0] which, input logic [9:0] value);
    knob = which;
    repeat (ENGINE_LAG + 1) @(negedge clk);
    op  = code;
    arg = value;
    @(negedge clk);
    op  = OP_NOP;
    repeat (ENGINE_LAG) @(negedge clk);
    knob = K_PH;
  endtask

  task automatic scan(input logic [9:0] place, input int last);
    issue(OP_SCANCLR, K_PH, place);
    for (int i = 0; i <= last; i++) begin
      issue(OP_SCANSET, K_PH, 10'(i));
      acc_clr = 1'b1;
      repeat (2) @(negedge clk);
      acc_clr = 1'b0;
      acc_en  = 1'b1;
      repeat (2) @(negedge clk);
      acc_en  = 1'b0;
      issue(OP_SCANTAKE, K_PH, '0);
    end
    issue(OP_SCANEND, K_PH, '0);
  endtask

  task automatic search(input string name, input real at, input real period, input real own_skew, input real per_code);
    even_at = at;
    ui      = period;
    skew    = own_skew;
    ratio   = per_code;
    rst_n   = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    scan(10'd0, 63);
    issue(OP_PRESET, K_CKOFS, '0);
    for (int i = 0; i < 6; i++) begin
      scan(10'h040 | 10'd32, 64);
      issue(OP_CKSTEP, K_CKOFS, 10'(i));
    end
    $display("case %s ckofs %0d fail %0d residual %0.2f", name, signed_ckofs(), fail,
             own_skew + per_code * signed_ckofs());
  endtask

  initial begin
    even_at = 32.0;
    ui      = 54.0;
    skew    = 0.0;
    ratio   = 1.0;
    search("ff_no_skew_near_top", 53.0, 54.0, 0.0, 1.7);
    search("ff_small_skew_near_top", 53.0, 54.0, -4.0, 1.7);
    search("ff_past_top_at_start", 53.0, 54.0, 19.0, 1.7);
    search("ff_small_skew_near_bottom", 10.0, 54.0, 3.0, 1.7);
    search("tt_image_in_scan", 53.0, 46.0, 15.0, 1.45);
    search("tt_large_skew_mid_range", 32.0, 46.0, -20.0, 1.45);
    search("beyond_reach", 32.0, 54.0, 26.0, 0.5);
    $finish;
  end
endmodule
