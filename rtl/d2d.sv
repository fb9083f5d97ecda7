// Dael die-to-die top: sixteen lanes in lockstep, one sequencer, one impedance search, one register block.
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
  output state_t        state,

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
  logic        rd_load;
  logic [2:0]  rd_field;
  logic [7:0]  rb_end;

  // SEQUENCER
  op_t         op;
  cause_t      cause;
  knob_t       knob;
  meas_t       meas;
  logic [7:0]  arg;
  logic [6:0]  arg2;
  logic [13:0] ref_end;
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
    .sb_out, .sb_sync, .zu, .zd, .rd_load, .rd_field, .rb_end
  );

  seq u_seq (
    .clk, .rst_n(rst_core_n), .leader,
    .start, .mode, .recentre_en, .ckofs_pol, .lane_en, .settle, .window, .half_width,
    .step_limit, .ack_limit, .check_words, .interval,
    .zcal_start, .zcal_busy, .zcal_fail,
    .op, .knob, .meas, .arg, .arg2, .acc_clr, .acc_en, .count, .ref_end,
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

  // LANES
  // Every lane takes the sequencer's broadcast in the same cycle and applies its own decision to its own
  // code. Besides the broadcast, a lane talks to the rest only through its status bits and two chains
  // that run from lane 0 to lane 15: the reference chain (the last UI and eye width that a lane
  // measured, for the centre) and the read-back chain of the register bus.
  logic [LANES-1:0] fail_now, locked_now, clean_now, paired, in_window;
  logic [LANES:0][7:0]  rb_chain;
  logic [LANES:0][13:0] ref_chain;

  assign rb_chain[0]  = '0;
  assign ref_chain[0] = '0;

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    lane u_lane (
      .clk, .rst_n(rst_core_n), .load(start), .seed(7'(8 * l + 1)),
      .op_in(op), .knob_in(knob), .meas_in(meas), .arg_in(arg), .arg2_in(arg2),
      .acc_clr_in(acc_clr), .acc_en_in(acc_en), .count_in(count),
      .wr_en(lane_wr_en && lane_wr_lane == 4'(l)), .wr_field(lane_wr_field), .wr_data(lane_wr_data),
      .tx_sel, .enabled(lane_en[l]), .user_tx(user_tx[16*l +: 16]), .tx_word(tx_word[16*l +: 16]), .mid(mid[l]),
      .rx_in(rx_word[16*l +: 16]), .user_word(user_rx[16*l +: 16]),
      .rc(rc[3*l +: 3]), .eg(eg[5*l +: 5]), .ofs(ofs[6*l +: 6]), .ofs_s(ofs_s[l]),
      .trim_even(trim_even[5*l +: 5]), .trim_odd(trim_odd[5*l +: 5]),
      .ph(ph[6*l +: 6]), .ckofs(ckofs[6*l +: 6]), .ckofs_s(ckofs_s[l]),
      .fail(fail_now[l]), .locked(locked_now[l]), .clean(clean_now[l]), .paired(paired[l]),
      .rd_load_in(rd_load), .rd_field_in(rd_field), .rb_in(rb_chain[l]), .rb_out(rb_chain[l+1]),
      .ref_in(ref_chain[l]), .ref_out(ref_chain[l+1]),
      .in_window(in_window[l])
    );
  end

  logic unused_window;
  assign unused_window = ^in_window;   // for the bench's check of each lane's settle and count

  // CHAIN ENDS, REGISTERED AT THE SHARED LOGIC
  always_ff @(posedge clk)
    if (!rst_core_n) begin
      rb_end  <= '0;
      ref_end <= '0;
    end else begin
      rb_end  <= rb_chain[LANES];
      ref_end <= ref_chain[LANES];
    end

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
