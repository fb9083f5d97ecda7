// Dael die-to-die top: sixteen lanes, one calibration engine shared by them and one scan unit for each
// half of them, one impedance search, one sequencer, one register block.
module d2d
  import dael_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic          leader,          // strap

  // register bus
  input  logic [7:0]    reg_addr,
  input  logic [15:0]   reg_wdata,
  input  logic          reg_we,
  output logic [15:0]   reg_rdata,

  // impedance comparator
  input  logic          zcal_cmp,
  output logic          zcal_leg,
  output logic          zcal_chop,
  output logic [4:0]    zcal_code,
  output logic [4:0]    zu,
  output logic [4:0]    zd,

  // lane codes, lane 0 in the low bits
  output logic [15:0]   mid,
  output logic [47:0]   rc,
  output logic [79:0]   eg,
  output logic [95:0]   ofs,
  output logic [15:0]   ofs_s,
  output logic [79:0]   trim_even,
  output logic [79:0]   trim_odd,
  output logic [95:0]   ph,
  output logic [95:0]   ckofs,
  output logic [15:0]   ckofs_s,

  // lane words
  output logic [255:0]  tx_word,
  input  logic [255:0]  rx_word,

  // user data
  input  logic [255:0]  user_tx,
  output logic [255:0]  user_rx,
  output logic          tx_ready,
  output logic          rx_valid,

  // status
  output logic          ck_en,
  output logic          link_ready,
  output logic          link_fail,
  output logic [4:0]    state,

  // sideband to the partner die
  output logic [7:0]    sb_out,
  input  logic [7:0]    sb_in
);

  // RESET SYNCHRONISER
  // rst_n is asserted at any time and released here on clk. Every other register takes rst_core_n as a
  // synchronous reset. The pin also gates rst_core_n directly, so that every register is reset at the
  // first edge in reset; its release still comes only from the synchroniser.
  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_core_n = rst_sync[1] && rst_n;

  // CONTROL
  logic [1:0]  mode;
  logic        start, recentre_en, ckofs_pol;
  logic [15:0] lane_en;
  logic [3:0]  settle;
  logic [4:0]  window;
  logic [5:0]  half_width;
  logic [7:0]  step_limit, ack_limit, check_words, interval;
  logic        lane_wr_en, z_wr_en;
  logic [3:0]  lane_wr_lane;
  logic [2:0]  lane_wr_field;
  logic [6:0]  lane_wr_data;
  logic [15:0] wr_word;
  logic [15:0] lane_read;

  // SEQUENCER
  logic [5:0]  op;
  logic [4:0]  cause;
  logic [2:0]  knob, meas;
  logic [9:0]  arg;
  logic        acc_clr, acc_en, count;
  logic [15:0] lane_fail, lane_locked, lane_clean, lane_misplaced;
  logic [1:0]  tx_sel;
  logic [3:0]  cause_lane;
  logic [15:0] fail_mask, cycles, windows;
  logic [6:0]  steps;
  logic [7:0]  restarts;
  logic [7:0]  sb_sync;
  logic        zcal_start, zcal_busy, zcal_fail;

  regs u_regs (
    .clk, .rst_n(rst_core_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .mode, .start, .recentre_en, .ckofs_pol, .lane_en, .settle, .window, .half_width,
    .step_limit, .ack_limit, .check_words, .interval,
    .lane_wr_en, .lane_wr_lane, .lane_wr_field, .lane_wr_data, .z_wr_en, .wr_word,
    .leader, .state, .cause, .cause_lane, .fail_mask, .steps, .cycles, .windows, .restarts,
    .sb_out, .sb_sync, .zu, .zd, .lane_read
  );

  seq u_seq (
    .clk, .rst_n(rst_core_n), .leader,
    .start, .mode, .recentre_en, .lane_en, .settle, .window, .half_width,
    .step_limit, .ack_limit, .check_words, .interval,
    .zcal_start, .zcal_busy, .zcal_fail,
    .op, .knob, .meas, .arg, .acc_clr, .acc_en, .count,
    .lane_fail, .lane_locked, .lane_clean, .lane_misplaced,
    .tx_sel, .ck_en, .tx_ready, .rx_valid,
    .sb_out, .sb_in, .sb_sync,
    .state, .cause, .cause_lane, .fail_mask, .steps, .cycles, .windows, .restarts
  );

  zcal_ctl u_zcal (
    .clk, .rst_n(rst_core_n), .start(zcal_start), .settle,
    .cmp(zcal_cmp), .leg(zcal_leg), .chop(zcal_chop), .code(zcal_code),
    .wr_en(z_wr_en), .wr_zu(wr_word[4:0]), .wr_zd(wr_word[12:8]),
    .zu, .zd, .busy(zcal_busy), .fail(zcal_fail)
  );

  logic unused_word;
  assign unused_word = ^{wr_word[15:13], wr_word[7:5]};

  assign link_ready = (state == S_READY) || (state == S_WINDOW);
  assign link_fail  = (state == S_FAIL);

  // BROADCAST CHAIN
  // Each lane registers the broadcast and hands it to the next, so lane l runs the sequencer's
  // program l + 1 cycles late, which is when the shared engine visits it.
  logic [5:0]  chain_op [LANES+1];
  logic [2:0]  chain_knob [LANES+1];
  logic [2:0]  chain_meas [LANES+1];
  logic [9:0]  chain_arg [LANES+1];
  logic        chain_clr [LANES+1];
  logic        chain_en [LANES+1];
  logic        chain_count [LANES+1];

  assign chain_op[0]    = op;
  assign chain_knob[0]  = knob;
  assign chain_meas[0]  = meas;
  assign chain_arg[0]   = arg;
  assign chain_clr[0]   = acc_clr;
  assign chain_en[0]    = acc_en;
  assign chain_count[0] = count;

  // LANE TERMS FOR THE ENGINE
  logic [LANES-1:0][11:0] lane_acc;
  logic [LANES-1:0][6:0]  lane_kcode, scan_target;
  logic [LANES-1:0]       paired;
  logic [LANES-1:0][6:0]  eye_even, cross_even, eye_odd, cross_odd, ui_half;
  logic [LANES-1:0]       eye_found_even, eye_whole_even, cross_found_even;
  logic [LANES-1:0]       eye_found_odd, eye_whole_odd, cross_found_odd, ui_valid;
  logic [LANES-1:0][1:0]  slip;
  logic [LANES-1:0]       eng_wr, eng_fail, eng_slip_wr;
  logic [2:0]             eng_knob;
  logic [6:0]             eng_code;
  logic [1:0]             eng_slip;
  logic [LANES-1:0]       fail_now, locked_now, clean_now;
  logic [LANES-1:0]       open_even, open_odd, trk_wr, trk_fail;
  logic [LANES-1:0][5:0]  lane_ph;
  logic [1:0][6:0]        trk_code;
  logic [1:0][1:0]        trk_sel;

  // SCAN UNITS
  // One for lanes 0 to 7, which takes the broadcast from the sequencer, and one for lanes 8 to 15, which
  // takes it where lane 8 does, so that each visits its lanes in their own time. Each pass takes eight
  // cycles, so scan operations can follow each other at a phase scan's pace.
  localparam int HALF = LANES / 2;

  for (genvar h = 0; h < 2; h++) begin : g_scan
    scan_unit #(.N(HALF)) u_scan (
      .clk, .rst_n(rst_core_n), .op_in(chain_op[HALF*h]), .arg_in(chain_arg[HALF*h]),
      .acc(lane_acc[HALF*h +: HALF]), .open_even(open_even[HALF*h +: HALF]), .open_odd(open_odd[HALF*h +: HALF]),
      .code(lane_ph[HALF*h +: HALF]), .target(scan_target[HALF*h +: HALF]),
      .eye_even(eye_even[HALF*h +: HALF]), .eye_found_even(eye_found_even[HALF*h +: HALF]),
      .eye_whole_even(eye_whole_even[HALF*h +: HALF]), .cross_even(cross_even[HALF*h +: HALF]),
      .cross_found_even(cross_found_even[HALF*h +: HALF]), .eye_odd(eye_odd[HALF*h +: HALF]),
      .eye_found_odd(eye_found_odd[HALF*h +: HALF]), .eye_whole_odd(eye_whole_odd[HALF*h +: HALF]),
      .cross_odd(cross_odd[HALF*h +: HALF]), .cross_found_odd(cross_found_odd[HALF*h +: HALF]),
      .ui_half(ui_half[HALF*h +: HALF]), .ui_valid(ui_valid[HALF*h +: HALF]),
      .wr(trk_wr[HALF*h +: HALF]), .fail(trk_fail[HALF*h +: HALF]), .wr_sel(trk_sel[h]), .wr_code(trk_code[h])
    );
  end

  cal_engine u_engine (
    .clk, .rst_n(rst_core_n), .ck_pol(ckofs_pol),
    .op_in(op), .knob_in(knob), .meas_in(meas), .arg_in(arg),
    .acc(lane_acc), .kcode(lane_kcode), .eye_even, .eye_found_even, .eye_whole_even, .cross_even,
    .cross_found_even, .eye_odd, .eye_found_odd, .eye_whole_odd, .cross_odd, .cross_found_odd,
    .ui_half, .ui_valid, .scan_target, .paired, .slip,
    .wr(eng_wr), .fail(eng_fail), .slip_wr(eng_slip_wr), .wr_knob(eng_knob), .wr_code(eng_code),
    .wr_slip(eng_slip)
  );

  // LANES
  logic [15:0] lane_read_all [LANES];

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    logic [15:0] prbs_word, errors;
    logic [2:0]  rc_l;
    logic [4:0]  eg_l, trim_even_l, trim_odd_l;
    logic [5:0]  ofs_l, ph_l, ckofs_l;
    logic        ofs_s_l, ckofs_s_l;

    lane u_lane (
      .clk, .rst_n(rst_core_n), .load(start), .seed(7'(8 * l + 1)),
      .op_in(chain_op[l]), .knob_in(chain_knob[l]), .meas_in(chain_meas[l]), .arg_in(chain_arg[l]),
      .acc_clr_in(chain_clr[l]), .acc_en_in(chain_en[l]), .count_in(chain_count[l]),
      .op(chain_op[l+1]), .knob(chain_knob[l+1]), .meas(chain_meas[l+1]), .arg(chain_arg[l+1]),
      .acc_clr(chain_clr[l+1]), .acc_en(chain_en[l+1]), .count(chain_count[l+1]),
      .wr_en(lane_wr_en && lane_wr_lane == 4'(l)), .wr_field(lane_wr_field), .wr_data(lane_wr_data),
      .eng_wr(eng_wr[l]), .eng_knob, .eng_code, .eng_fail(eng_fail[l]), .eng_slip_wr(eng_slip_wr[l]),
      .eng_slip,
      .trk_wr(trk_wr[l]), .trk_sel(trk_sel[l / HALF]), .trk_code(trk_code[l / HALF]),
      .trk_fail(trk_fail[l]),
      .acc(lane_acc[l]), .kcode(lane_kcode[l]), .open_even(open_even[l]), .open_odd(open_odd[l]),
      .scan_target(scan_target[l]), .paired(paired[l]), .slip(slip[l]),
      .rx_in(rx_word[16*l +: 16]),
      .prbs_word, .user_word(user_rx[16*l +: 16]),
      .rc(rc_l), .eg(eg_l), .ofs(ofs_l), .ofs_s(ofs_s_l), .trim_even(trim_even_l), .trim_odd(trim_odd_l),
      .ph(ph_l), .ckofs(ckofs_l), .ckofs_s(ckofs_s_l),
      .fail(fail_now[l]), .locked(locked_now[l]), .clean(clean_now[l]), .errors
    );

    assign rc[3*l +: 3]        = rc_l;
    assign eg[5*l +: 5]        = eg_l;
    assign ofs[6*l +: 6]       = ofs_l;
    assign ofs_s[l]            = ofs_s_l;
    assign trim_even[5*l +: 5] = trim_even_l;
    assign trim_odd[5*l +: 5]  = trim_odd_l;
    assign ph[6*l +: 6]        = ph_l;
    assign lane_ph[l]          = ph_l;
    assign ckofs[6*l +: 6]     = ckofs_l;
    assign ckofs_s[l]          = ckofs_s_l;

    always_comb
      case (lane_wr_field)
        3'd0:    lane_read_all[l] = {13'd0, rc_l};
        3'd1:    lane_read_all[l] = {11'd0, eg_l};
        3'd2:    lane_read_all[l] = {9'd0, ofs_s_l, ofs_l};
        3'd3:    lane_read_all[l] = {11'd0, trim_even_l};
        3'd4:    lane_read_all[l] = {11'd0, trim_odd_l};
        3'd5:    lane_read_all[l] = {10'd0, ph_l};
        3'd6:    lane_read_all[l] = {9'd0, ckofs_s_l, ckofs_l};
        default: lane_read_all[l] = errors;
      endcase

    // TRANSMIT WORD
    always_ff @(posedge clk)
      if (!rst_core_n) begin
        tx_word[16*l +: 16] <= '0;
        mid[l]              <= 1'b1;
      end else begin
        tx_word[16*l +: 16] <= (tx_sel == 2'd2) ? user_tx[16*l +: 16] : ((tx_sel == 2'd1) ? prbs_word : 16'd0);
        mid[l]              <= (tx_sel == 2'd0) || !lane_en[l];
      end
  end

  assign lane_read = lane_read_all[lane_wr_lane];

  // LANE STATUS, REGISTERED BEFORE THE SEQUENCER
  always_ff @(posedge clk)
    if (!rst_core_n) begin
      lane_fail      <= '0;
      lane_locked    <= '0;
      lane_clean     <= '0;
      lane_misplaced <= '0;
    end else begin
      lane_fail      <= fail_now;
      lane_locked    <= locked_now;
      lane_clean     <= clean_now;
      lane_misplaced <= ~paired;
    end

endmodule
