// One lane with the shared calibration engine and scan unit, with the port list of a single calibrated lane.
module lane_engine
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck_pol,
  input  logic [5:0]  op_in,
  input  logic [2:0]  knob_in,
  input  logic [2:0]  meas_in,
  input  logic [9:0]  arg_in,
  input  logic        acc_clr_in,
  input  logic        acc_en_in,
  input  logic [15:0] rx_in,
  output logic [2:0]  rc,
  output logic [4:0]  eg,
  output logic [5:0]  ofs,
  output logic        ofs_s,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic [5:0]  ph,
  output logic [5:0]  ckofs,
  output logic        ckofs_s,
  output logic        fail,
  output logic        misplaced
);

  // lane 0 alone; the engine's other lanes read zeros
  logic [LANES-1:0][11:0] acc;
  logic [LANES-1:0][6:0]  kcode, eye_even, cross_even, eye_odd, cross_odd, ui_half, scan_target;
  logic [LANES-1:0]       eye_found_even, eye_whole_even, cross_found_even;
  logic [LANES-1:0]       eye_found_odd, eye_whole_odd, cross_found_odd, ui_valid, paired;
  logic [LANES-1:0][1:0]  slip;
  logic [LANES-1:0]       wr, fail_set, slip_wr;
  logic [2:0]             wr_knob;
  logic [6:0]             wr_code;
  logic [1:0]             wr_slip;
  logic [5:0]             op_out;
  logic [2:0]             knob_out, meas_out;
  logic [9:0]             arg_out;
  logic                   clr_out, en_out, count_out, locked, clean;
  logic [15:0]            prbs_word, user_word, errors;
  logic [LANES-1:0]       open_even, open_odd, trk_wr, trk_fail;
  logic [LANES-1:0][5:0]  code;
  logic [6:0]             trk_code;
  logic [1:0]             trk_sel;
  logic [LANES/2-1:0]     half_wr, half_fail;

  lane u_lane (
    .clk, .rst_n, .load(1'b0), .seed(7'h7f),
    .op_in, .knob_in, .meas_in, .arg_in, .acc_clr_in, .acc_en_in, .count_in(1'b0),
    .op(op_out), .knob(knob_out), .meas(meas_out), .arg(arg_out), .acc_clr(clr_out), .acc_en(en_out),
    .count(count_out),
    .wr_en(1'b0), .wr_field(3'd0), .wr_data(7'd0),
    .eng_wr(wr[0]), .eng_knob(wr_knob), .eng_code(wr_code), .eng_fail(fail_set[0]), .eng_slip_wr(slip_wr[0]),
    .eng_slip(wr_slip),
    .trk_wr(trk_wr[0]), .trk_sel, .trk_code, .trk_fail(trk_fail[0]),
    .acc(acc[0]), .kcode(kcode[0]), .open_even(open_even[0]), .open_odd(open_odd[0]),
    .scan_target(scan_target[0]), .paired(paired[0]), .slip(slip[0]),
    .rx_in, .prbs_word, .user_word,
    .rc, .eg, .ofs, .ofs_s, .trim_even, .trim_odd, .ph, .ckofs, .ckofs_s,
    .fail, .locked, .clean, .errors
  );

  for (genvar l = 1; l < LANES; l++) begin : g_idle
    assign acc[l] = '0;
    assign kcode[l] = '0;
    assign scan_target[l] = '0;
    assign open_even[l] = 1'b0;
    assign open_odd[l] = 1'b0;
    assign code[l] = '0;
    assign paired[l] = 1'b0;
    assign slip[l] = '0;
  end

  assign code[0] = ph;

  // the scan unit of lanes 0 to 7; the engine's lanes 8 to 15 read nothing found
  scan_unit #(.N(LANES/2)) u_scan (
    .clk, .rst_n, .op_in, .arg_in, .acc(acc[LANES/2-1:0]), .open_even(open_even[LANES/2-1:0]),
    .open_odd(open_odd[LANES/2-1:0]), .code(code[LANES/2-1:0]), .target(scan_target[LANES/2-1:0]),
    .eye_even(eye_even[LANES/2-1:0]), .eye_found_even(eye_found_even[LANES/2-1:0]),
    .eye_whole_even(eye_whole_even[LANES/2-1:0]), .cross_even(cross_even[LANES/2-1:0]),
    .cross_found_even(cross_found_even[LANES/2-1:0]), .eye_odd(eye_odd[LANES/2-1:0]),
    .eye_found_odd(eye_found_odd[LANES/2-1:0]), .eye_whole_odd(eye_whole_odd[LANES/2-1:0]),
    .cross_odd(cross_odd[LANES/2-1:0]), .cross_found_odd(cross_found_odd[LANES/2-1:0]),
    .ui_half(ui_half[LANES/2-1:0]), .ui_valid(ui_valid[LANES/2-1:0]),
    .wr(half_wr), .fail(half_fail), .wr_sel(trk_sel), .wr_code(trk_code)
  );

  assign trk_wr   = {{(LANES/2){1'b0}}, half_wr};
  assign trk_fail = {{(LANES/2){1'b0}}, half_fail};

  for (genvar l = LANES/2; l < LANES; l++) begin : g_unscanned
    assign eye_even[l]         = '0;
    assign eye_found_even[l]   = 1'b0;
    assign eye_whole_even[l]   = 1'b0;
    assign cross_even[l]       = '0;
    assign cross_found_even[l] = 1'b0;
    assign eye_odd[l]          = '0;
    assign eye_found_odd[l]    = 1'b0;
    assign eye_whole_odd[l]    = 1'b0;
    assign cross_odd[l]        = '0;
    assign cross_found_odd[l]  = 1'b0;
    assign ui_half[l]          = '0;
    assign ui_valid[l]         = 1'b0;
  end

  cal_engine u_engine (
    .clk, .rst_n, .ck_pol, .op_in, .knob_in, .meas_in, .arg_in,
    .acc, .kcode, .eye_even, .eye_found_even, .eye_whole_even, .cross_even, .cross_found_even,
    .eye_odd, .eye_found_odd, .eye_whole_odd, .cross_odd, .cross_found_odd, .ui_half, .ui_valid,
    .scan_target, .paired, .slip,
    .wr, .fail(fail_set), .slip_wr, .wr_knob, .wr_code, .wr_slip
  );

  assign misplaced = !paired[0];

endmodule
