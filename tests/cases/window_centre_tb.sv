// A re-centring window of one lane and the calibration engine against slicer crossings placed in ph, with the sequencer's operations.
`timescale 1ns/1ps
module window_centre_tb;
  import dael_pkg::*;

  localparam int         SETTLE     = 6;      // cycles, the register's reset value
  localparam int         SCAN_WORDS = 2;      // phase scans take half the window of 4
  localparam logic [5:0] HALF_WIDTH = 6'd23;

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
  // The even slicer's crossings lie at even_at and repeat every ui codes; the odd slicer's lie skew codes
  // later and move by ratio ph codes a ckofs code. A slicer within width of a crossing decides the
  // inverted stream, and within a further margin it does so on every other take of the scan only.
  real even_at, ui, width, margin, skew, ratio;
  int  take;

  function automatic bit closed(real position, real centre, real period, real half, real band, int count);
    real distance;
    distance = position - centre;
    distance = distance - period * $floor(distance / period + 0.5);
    if (distance < 0.0) distance = -distance;
    return distance <= half || (distance <= half + band && count % 2 == 0);
  endfunction

  function automatic int signed_ckofs(logic [5:0] code, logic negative);
    return negative ? -int'(code) : int'(code);
  endfunction

  always_comb begin
    rx_word = bits[15:0];
    if (closed(real'(ph), even_at, ui, width, margin, take)) rx_word ^= 16'h5555;
    if (closed(real'(ph), even_at + skew + ratio * signed_ckofs(ckofs, ckofs_s), ui, width, margin, take))
      rx_word ^= 16'hAAAA;
  end

  // SEQUENCER OPERATIONS
  // The knob is set before the operation and every pipeline of the lane settles after it, as the
  // sequencer leaves ENGINE_LAG, WINDOW_LAG and TRACK_LAG cycles, and the engine has written before the next.
  task automatic operate(input logic [5:0] code, input logic [2:0] which, input logic [9:0] value);
    knob = which;
    repeat (ENGINE_LAG + 1) @(negedge clk);
    op  = code;
    arg = value;
    @(negedge clk);
    op  = OP_NOP;
    arg = '0;
    repeat (ENGINE_LAG) @(negedge clk);
    knob = K_PH;
  endtask

  // local scan, cycle by cycle as the measure unit runs it in S_WINDOW
  task automatic local_scan(input logic [5:0] half);
    operate(OP_SCANCLR, K_PH, {4'd0, half});
    for (int i = 0; i <= 2 * int'(half); i++) begin
      take = i;
      operate(OP_SCANSET, K_PH, 10'(i));
      acc_clr = 1'b1;
      repeat (SETTLE) @(negedge clk);
      acc_clr = 1'b0;
      acc_en  = 1'b1;
      repeat (SCAN_WORDS) @(negedge clk);
      acc_en = 1'b0;
      operate(OP_SCANTAKE, K_PH, 10'd32);
    end
    operate(OP_SCANEND, K_PH, '0);
  endtask

  task automatic play(input string name, input real at, input real period, input real half, input real band,
                      input real own_skew, input logic [5:0] start);
    even_at = at;
    ui      = period;
    width   = half;
    margin  = band;
    skew    = own_skew;
    take    = 0;
    rst_n   = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    operate(OP_PRESET, K_PH, {4'd0, start});

    local_scan(HALF_WIDTH);
    @(negedge clk);
    operate(OP_PHCENTRE, K_PH, 10'd1);
    @(negedge clk);
    operate(OP_CKTRACK, K_CKOFS, '0);

    $display("case %s ph %0d ckofs %0d", name, ph, signed_ckofs(ckofs, ckofs_s));
  endtask

  // CASES
  // Each starts from reset, so no whole-range scan has measured the UI.
  initial begin
    even_at = 32.0;
    ui      = 46.0;
    width   = 4.5;
    margin  = 0.0;
    skew    = 0.0;
    ratio   = 1.06;
    take    = 0;

    // even open 1..36 with code 0 open on every other take, odd open 0..32, scan 0..42
    play("cut_scan_split_crossings", 41.25, 46.0, 4.5, 0.5, -4.0, 6'd19);

    // even eye 10..40, odd eye 14..44: both slicers' nearest crossing is the one cut at code 0
    play("same_crossing_skew", 48.0, 46.0, 7.0, 0.0, 4.0, 6'd23);

    // both eyes 10..40
    play("no_skew", 48.0, 46.0, 7.0, 0.0, 0.0, 6'd21);
    $finish;
  end
endmodule
