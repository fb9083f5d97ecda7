// ckofs search of one lane, which steps its own ckofs, against slicer crossings placed in ph, with the
// sequencer's operations as S_PHSCAN and S_CKOFS issue them.
`timescale 1ns/1ps
module ckofs_search_tb;
  import dael_pkg::*;

  localparam real WIDTH      = 3.0;   // half width of a crossing, ph codes
  localparam int  SETTLE     = 6;     // cycles, the register's reset value
  localparam int  SCAN_WORDS = 2;     // phase scans take half the window of 4
  localparam logic [7:0] TOLERANCE = 8'd2;   // full_score >> 4 at a window of 4, sent with every take

  logic        clk = 1'b0, rst_n = 1'b0;
  op_t         op = OP_NOP;
  knob_t       knob = K_PH;
  meas_t       meas = M_ERR;
  logic [7:0]  arg = '0;
  logic        acc_clr = 1'b0, acc_en = 1'b0;
  logic [15:0] rx_word;
  logic [5:0]  ph, ckofs, best_start, best_len, ui;
  logic        ckofs_s, fail, paired, found, whole, ui_valid, unit_busy;
  logic signed [7:0] scan_skew;
  logic [1:0]  slip;

  lane_phase dut (
    .clk, .rst_n, .ck_pol(1'b1),
    .op_in(op), .knob_in(knob), .meas_in(meas), .arg_in(arg), .acc_clr_in(acc_clr), .acc_en_in(acc_en),
    .rx_in(rx_word),
    .ph, .ckofs, .ckofs_s, .fail, .paired,
    .found, .whole, .best_start, .best_len, .skew(scan_skew), .ui, .ui_valid, .slip, .unit_busy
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
  // moved by ratio ph codes a ckofs code. A slicer inside its crossing decides the inverted stream, so
  // that its PRBS7 checker flags every word of the window.
  real even_at, ui_codes, skew, ratio;

  function automatic bit inside_crossing(real position, real centre, real period);
    real distance;
    distance = position - centre;
    distance = distance - period * $floor(distance / period + 0.5);
    return distance <= WIDTH && distance >= -WIDTH;
  endfunction

  function automatic int signed_code(logic [5:0] code, logic negative);
    return negative ? -int'(code) : int'(code);
  endfunction

  always_comb begin
    rx_word = bits[15:0];
    if (inside_crossing(real'(ph), even_at, ui_codes)) rx_word ^= 16'h5555;
    if (inside_crossing(real'(ph), even_at + skew + ratio * signed_code(ckofs, ckofs_s), ui_codes))
      rx_word ^= 16'hAAAA;
  end

  // SEQUENCER OPERATIONS
  // One operation a cycle, followed by the idle cycles that the sequencer leaves after it: LOCAL_LAG
  // after one that writes a code, CHAIN_LAG after one of the lane's once-per-scan steps.
  task automatic put(input op_t code, input knob_t which, input logic [7:0] value, input int after);
    op   = code;
    knob = which;
    arg  = value;
    @(negedge clk);
    op  = OP_NOP;
    arg = '0;
    repeat (after) @(negedge clk);
  endtask

  // a whole phase scan, cycle by cycle as the measure unit runs it: the clear (arg {first, echo 0,
  // half 0}), then at every code its set, a settle, a window and the take after WINDOW_LAG, then the end
  task automatic scan(input logic first, input knob_t which, input meas_t what);
    meas = what;
    put(OP_SCANCLR, K_PH, {first, 1'b0, 6'd0}, 0);
    for (int i = 0; i <= 63; i++) begin
      put(OP_SCANSET, K_PH, 8'(i), 0);
      knob    = which;
      acc_clr = 1'b1;
      repeat (SETTLE) @(negedge clk);
      acc_clr = 1'b0;
      acc_en  = 1'b1;
      repeat (SCAN_WORDS) @(negedge clk);
      acc_en = 1'b0;
      repeat (WINDOW_LAG) @(negedge clk);
      put(OP_SCANTAKE, K_PH, TOLERANCE, 0);
    end
    put(OP_SCANEND, K_PH, '0, LOCAL_LAG);
  endtask

  task automatic search(input string name, input real at, input real period, input real own_skew,
                        input real per_code);
    even_at  = at;
    ui_codes = period;
    skew     = own_skew;
    ratio    = per_code;
    rst_n    = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    // S_PHSCAN: the slips cleared, a whole scan
    put(OP_SLIPCLR, K_PH, '0, 0);
    scan(1'b1, K_PH, M_ERR);

    // S_CKOFS: ckofs from 0, a whole scan before each of the six steps of 8, 8, 8, 4, 2 and 1 codes
    put(OP_PRESET, K_CKOFS, '0, LOCAL_LAG);
    for (int i = 0; i < 6; i++) begin
      scan(i == 0, K_CKOFS, M_SKEW);
      if ($test$plusargs("trace"))
        $display("  %s step %0d ckofs %0d overlap %0d..%0d skew %0d/2 whole %0d", name, i,
                 signed_code(ckofs, ckofs_s), best_start, best_start + best_len, scan_skew, whole);
      put(OP_CKSTEP, K_CKOFS, {4'd0, 1'b0, 3'(i)}, CHAIN_LAG);
    end
    $display("case %s ckofs %0d fail %0d residual %0.2f", name, signed_code(ckofs, ckofs_s), fail,
             own_skew + per_code * signed_code(ckofs, ckofs_s));
  endtask

  initial begin
    even_at  = 32.0;
    ui_codes = 54.0;
    skew     = 0.0;
    ratio    = 1.0;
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
