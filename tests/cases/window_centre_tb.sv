// A re-centring window of one lane, which centres its own ph, against slicer crossings placed in ph, with
// the sequencer's operations as S_WINDOW issues them: a local scan about ph, OP_PHCENTRE, OP_CKTRACK.
`timescale 1ns/1ps
module window_centre_tb;
  import dael_pkg::*;

  localparam int         SETTLE     = 6;      // cycles, the register's reset value
  localparam int         SCAN_WORDS = 2;      // phase scans take half the window of 4
  localparam logic [5:0] HALF_WIDTH = 6'd24;  // the register's reset value
  localparam logic [7:0] TOLERANCE  = 8'd2;   // full_score >> 4 at a window of 4, sent with every take

  logic        clk = 1'b0, rst_n = 1'b0;
  op_t         op = OP_NOP;
  knob_t       knob = K_PH;
  meas_t       meas = M_ERR;
  logic [7:0]  arg = '0;
  logic        acc_clr = 1'b0, acc_en = 1'b0;
  logic [15:0] rx_word;
  logic [5:0]  ph, ckofs, best_start, best_len, ui_code;
  logic        ckofs_s, fail, paired, found, whole, ui_valid, unit_busy;
  logic signed [7:0] scan_skew;
  logic [1:0]  slip;

  lane_phase dut (
    .clk, .rst_n, .ck_pol(1'b1),
    .op_in(op), .knob_in(knob), .meas_in(meas), .arg_in(arg), .acc_clr_in(acc_clr), .acc_en_in(acc_en),
    .rx_in(rx_word),
    .ph, .ckofs, .ckofs_s, .fail, .paired,
    .found, .whole, .best_start, .best_len, .skew(scan_skew), .ui(ui_code), .ui_valid, .slip, .unit_busy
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
  // inverted stream, and within a further margin it does so at every other index of the scan only.
  real even_at, ui, width, margin, skew, ratio;
  int  take;

  function automatic bit closed(real position, real centre, real period, real half, real band, int count);
    real distance;
    distance = position - centre;
    distance = distance - period * $floor(distance / period + 0.5);
    if (distance < 0.0) distance = -distance;
    return distance <= half || (distance <= half + band && count % 2 == 0);
  endfunction

  function automatic int signed_code(logic [5:0] code, logic negative);
    return negative ? -int'(code) : int'(code);
  endfunction

  always_comb begin
    rx_word = bits[15:0];
    if (closed(real'(ph), even_at, ui, width, margin, take)) rx_word ^= 16'h5555;
    if (closed(real'(ph), even_at + skew + ratio * signed_code(ckofs, ckofs_s), ui, width, margin, take))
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

  // local scan, cycle by cycle as the measure unit runs it in S_WINDOW: the clear (arg {first, echo 0,
  // half}), then at scan index 0 to 2 half its set, a settle, a window and the take after WINDOW_LAG,
  // then the end, which puts ph back where the scan started
  task automatic local_scan(input logic [5:0] half);
    put(OP_SCANCLR, K_PH, {1'b1, 1'b0, half}, 0);
    for (int i = 0; i <= 2 * int'(half); i++) begin
      take = i;
      put(OP_SCANSET, K_PH, 8'(i), 0);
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
    put(OP_PRESET, K_PH, {2'b00, start}, LOCAL_LAG);

    local_scan(HALF_WIDTH);
    put(OP_PHCENTRE, K_PH, 8'd1, CHAIN_LAG);
    if ($test$plusargs("trace"))
      $display("  %s overlap %0d..%0d skew %0d/2 whole %0d centred at %0d", name, best_start,
               best_start + best_len, scan_skew, whole, ph);
    put(OP_CKTRACK, K_CKOFS, '0, CHAIN_LAG);

    $display("case %s ph %0d ckofs %0d", name, ph, signed_code(ckofs, ckofs_s));
  endtask

  // CASES
  // Each starts from reset, so no whole-range scan has measured the UI, and ckofs is 0.
  initial begin
    even_at = 32.0;
    ui      = 46.0;
    width   = 4.5;
    margin  = 0.0;
    skew    = 0.0;
    ratio   = 1.06;
    take    = 0;

    // scan about 19: indices 0 to 5 all land on code 0 and only the last counts. The even slicer is open
    // on 0..36, but at code 0 it errs at the even indices 0, 2 and 4 only; the odd one is open on 0..32
    // and on 42..43 (code 42 at the odd index 47); the scan ends at 43.
    play("cut_scan_split_crossings", 41.25, 46.0, 4.5, 0.5, -4.0, 6'd19);

    // even eye 10..40, odd eye 14..44, both whole in the scan 0..47 about 23
    play("same_crossing_skew", 48.0, 46.0, 7.0, 0.0, 4.0, 6'd23);

    // both eyes 10..40, scan 0..45 about 21
    play("no_skew", 48.0, 46.0, 7.0, 0.0, 0.0, 6'd21);
    $finish;
  end
endmodule
