// Register block of the bring-up logic on a 16-bit bus.
module regs
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [7:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // control
  output logic [1:0]  mode,
  output logic        start,
  output logic        recentre_en,
  output logic        ckofs_pol,
  output logic [15:0] lane_en,
  output logic [3:0]  settle,
  output logic [4:0]  window,
  output logic [5:0]  half_width,
  output logic [7:0]  step_limit,
  output logic [7:0]  ack_limit,
  output logic [7:0]  check_words,
  output logic [7:0]  interval,

  // code writes
  output logic        lane_wr_en,
  output logic [3:0]  lane_wr_lane,
  output logic [2:0]  lane_wr_field,
  output logic [6:0]  lane_wr_data,
  output logic        z_wr_en,

  // status
  input  logic        leader,
  input  logic [4:0]  state,
  input  logic [4:0]  cause,
  input  logic [3:0]  cause_lane,
  input  logic [15:0] fail_mask,
  input  logic [6:0]  steps,
  input  logic [15:0] cycles,
  input  logic [15:0] windows,
  input  logic [7:0]  restarts,
  input  logic [7:0]  sb_out,
  input  logic [7:0]  sb_sync,
  input  logic [4:0]  zu,
  input  logic [4:0]  zd,
  input  logic [15:0] lane_read
);

  logic busy;
  assign busy = (state != S_IDLE) && (state != S_READY) && (state != S_FAIL);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode        <= MODE_DUPLEX;
      recentre_en <= 1'b1;
      ckofs_pol   <= 1'b1;
      lane_en     <= 16'hffff;
      settle      <= 4'd6;
      window      <= 5'd4;
      half_width  <= 6'd24;
      step_limit  <= 8'd128;
      ack_limit   <= 8'd240;
      check_words <= 8'd8;
      interval    <= 8'd32;
      start       <= 1'b0;
    end else begin
      start <= we && addr == 8'h00 && wdata[4];
      if (we)
        case (addr)
          8'h00: begin
            mode        <= wdata[1:0];
            recentre_en <= wdata[2];
            ckofs_pol   <= wdata[5];
          end
          8'h06: lane_en <= wdata;
          8'h07: begin
            settle     <= wdata[3:0];
            window     <= wdata[8:4];
            half_width <= wdata[15:10];
          end
          8'h08: step_limit  <= wdata[7:0];
          8'h09: ack_limit   <= wdata[7:0];
          8'h0a: check_words <= wdata[7:0];
          8'h0b: interval    <= wdata[7:0];
          default: ;
        endcase
    end

  // Codes are written only while no step runs, so a step never races the bus for a code.
  assign lane_wr_en    = we && addr[7] && !busy;
  assign lane_wr_lane  = addr[6:3];
  assign lane_wr_field = addr[2:0];
  assign lane_wr_data  = wdata[6:0];
  assign z_wr_en       = we && addr == 8'h05 && !busy;

  always_comb
    if (addr[7]) rdata = lane_read;
    else
      case (addr)
        8'h00:   rdata = {10'd0, ckofs_pol, 2'd0, recentre_en, mode};
        8'h01:   rdata = {8'd0, leader, state == S_FAIL, state == S_READY || state == S_WINDOW, state};
        8'h02:   rdata = {4'd0, cause_lane, 3'd0, cause};
        8'h03:   rdata = fail_mask;
        8'h04:   rdata = {9'd0, steps};
        8'h05:   rdata = {3'd0, zd, 3'd0, zu};
        8'h06:   rdata = lane_en;
        8'h07:   rdata = {half_width, 1'b0, window, settle};
        8'h08:   rdata = {8'd0, step_limit};
        8'h09:   rdata = {8'd0, ack_limit};
        8'h0a:   rdata = {8'd0, check_words};
        8'h0b:   rdata = {8'd0, interval};
        8'h0c:   rdata = cycles;
        8'h0d:   rdata = windows;
        8'h0e:   rdata = {8'd0, restarts};
        8'h0f:   rdata = {sb_sync, sb_out};
        default: rdata = '0;
      endcase

endmodule
