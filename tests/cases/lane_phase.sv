// One lane with the part of the sequencer that its once-per-scan steps need: the polarity sent with the
// clock-offset steps, and the shared UI and eye width taken from the lane's reference chain and sent with
// the centre. For the benches of the lane's phase logic.
module lane_phase
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,      // synchronous
  input  logic        ck_pol,     // the odd crossing moves up in ph with the ckofs code

  // the sequencer's broadcast
  input  op_t         op_in,
  input  knob_t       knob_in,
  input  meas_t       meas_in,
  input  logic [7:0]  arg_in,
  input  logic        acc_clr_in,
  input  logic        acc_en_in,

  // the slicers' decisions, bit 2j the even slicer's
  input  logic [15:0] rx_in,

  // codes
  output logic [5:0]  ph,
  output logic [5:0]  ckofs,
  output logic        ckofs_s,
  output logic        fail,
  output logic        paired,

  // the last phase scan, as the lane's steps read it
  output logic        found,
  output logic        whole,      // a side of both runs inside the scan
  output logic [5:0]  best_start,
  output logic [5:0]  best_len,
  output logic signed [7:0] skew,
  output logic [5:0]  ui,
  output logic        ui_valid,
  output logic [1:0]  slip,
  output logic        unit_busy   // always 0: the lane's steps take no pass over the lanes
);

  // SHARED UI AND WIDTH, AS THE SEQUENCER KEEPS THEM
  logic [13:0] ref_out;
  logic [5:0]  ui_shared, width_shared, ui_next, width_next;
  logic        ui_shared_valid, width_shared_valid, ui_next_valid, width_next_valid;
  logic [7:0]  arg;
  logic [6:0]  arg2;

  assign ui_next          = ref_out[13] ? ref_out[12:7] : ui_shared;
  assign ui_next_valid    = ref_out[13] || ui_shared_valid;
  assign width_next       = ref_out[6] ? ref_out[5:0] : width_shared;
  assign width_next_valid = ref_out[6] || width_shared_valid;

  always_ff @(posedge clk)
    if (!rst_n) begin
      ui_shared          <= '0;
      ui_shared_valid    <= 1'b0;
      width_shared       <= '0;
      width_shared_valid <= 1'b0;
    end else if (op_in == OP_PHCENTRE) begin
      ui_shared          <= ui_next;
      ui_shared_valid    <= ui_next_valid;
      width_shared       <= width_next;
      width_shared_valid <= width_next_valid;
    end

  always_comb begin
    arg  = arg_in;
    arg2 = {width_next_valid, width_next};
    if (op_in == OP_PHCENTRE)      arg = {ui_next_valid, ui_next, arg_in[0]};
    else if (scan_step_op(op_in))  arg[4] = ck_pol;
  end

  assign unit_busy = 1'b0;

  // THE LANE: no register bus
  logic [15:0] tx_word, user_word;
  logic        mid, locked, clean, in_window;
  logic [2:0]  rc;
  logic [4:0]  eg, trim_even, trim_odd;
  logic [5:0]  ofs;
  logic        ofs_s;
  logic [7:0]  rb_out;

  lane u_lane (
    .clk, .rst_n, .load(1'b0), .seed(7'h01),
    .op_in, .knob_in, .meas_in, .arg_in(arg), .arg2_in(arg2), .acc_clr_in, .acc_en_in, .count_in(1'b0),
    .wr_en(1'b0), .wr_field(3'd0), .wr_data(7'd0),
    .tx_sel(2'd0), .enabled(1'b1), .user_tx(16'd0), .tx_word, .mid,
    .rx_in, .user_word,
    .rc, .eg, .ofs, .ofs_s, .trim_even, .trim_odd, .ph, .ckofs, .ckofs_s,
    .fail, .locked, .clean, .paired,
    .rd_load_in(1'b0), .rd_field_in(3'd7), .rb_in(8'd0), .rb_out,
    .ref_in(14'd0), .ref_out,
    .in_window
  );

  // the lane's last scan, read from inside it
  assign found      = u_lane.found;
  assign whole      = u_lane.whole;
  assign best_start = u_lane.best_start;
  assign best_len   = u_lane.best_len;
  assign skew       = u_lane.skew;
  assign ui         = u_lane.ui;
  assign ui_valid   = u_lane.ui_valid;
  assign slip       = u_lane.slip;

endmodule
