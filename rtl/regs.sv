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
  output logic [15:0] wr_word,     // write data as registered

  // status
  input  logic        leader,
  input  state_t      state,
  input  cause_t      cause,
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

  // lane read-back chain
  output logic        rd_load,     // every lane loads field rd_field into its chain register
  output logic [2:0]  rd_field,
  input  logic [7:0]  rb_end       // the chain's end, registered
);

  logic busy;
  assign busy = (state != S_IDLE) && (state != S_READY) && (state != S_FAIL);

  // BUS REGISTERS
  // Address, data and strobe are registered on the way in and the read data on the way out, so no
  // path runs from the bus pins across the die within a cycle.
  logic [7:0]  addr_q;
  logic [15:0] wdata_q;
  logic        we_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      addr_q  <= '0;
      wdata_q <= '0;
      we_q    <= 1'b0;
    end else begin
      addr_q  <= addr;
      wdata_q <= wdata;
      we_q    <= we;
    end

  assign wr_word = wdata_q;

  // CONTROL REGISTERS
  always_ff @(posedge clk)
    if (!rst_n) begin
      mode        <= MODE_DUPLEX;
      recentre_en <= 1'b1;
      ckofs_pol   <= 1'b1;
      lane_en     <= 16'hffff;
      settle      <= 4'd6;
      window      <= 5'd4;
      half_width  <= 6'd24;
      step_limit  <= 8'd128;
      ack_limit   <= 8'd255;
      check_words <= 8'd8;
      interval    <= 8'd32;
      start       <= 1'b0;
    end else begin
      start <= we_q && addr_q == 8'h00 && wdata_q[4];
      if (we_q)
        case (addr_q)
          8'h00: begin
            mode        <= wdata_q[1:0];
            recentre_en <= wdata_q[2];
            ckofs_pol   <= wdata_q[5];
          end
          8'h06: lane_en <= wdata_q;
          8'h07: begin
            settle     <= wdata_q[3:0];
            window     <= wdata_q[8:4];
            half_width <= wdata_q[15:10];
          end
          8'h08: step_limit  <= wdata_q[7:0];
          8'h09: ack_limit   <= wdata_q[7:0];
          8'h0a: check_words <= wdata_q[7:0];
          8'h0b: interval    <= wdata_q[7:0];
          default: ;
        endcase
    end

  // Codes are written only while no step runs, so a step never races the bus for a code.
  assign lane_wr_en    = we_q && addr_q[7] && !busy;
  assign lane_wr_lane  = addr_q[6:3];
  assign lane_wr_field = addr_q[2:0];
  assign lane_wr_data  = wdata_q[6:0];
  assign z_wr_en       = we_q && addr_q == 8'h05 && !busy;

  // LANE READ
  // A write of LANE_READ loads field rd_field of every lane into the read-back chain. Lane l's value
  // reaches the chain's end READ_LAG - l cycles after the load strobe, where it is taken into LANE_DATA
  // and the done bit is set.
  logic [3:0] rd_lane;
  logic [7:0] rd_value;
  logic [4:0] rd_wait;
  logic       rd_busy, rd_done;

  always_ff @(posedge clk)
    if (!rst_n) begin
      rd_load  <= 1'b0;
      rd_field <= '0;
      rd_lane  <= '0;
      rd_value <= '0;
      rd_wait  <= '0;
      rd_busy  <= 1'b0;
      rd_done  <= 1'b0;
    end else if (we_q && addr_q == 8'h10) begin
      rd_load  <= 1'b1;
      rd_field <= wdata_q[6:4];
      rd_lane  <= wdata_q[3:0];
      rd_wait  <= 5'(READ_LAG) - {1'b0, wdata_q[3:0]};
      rd_busy  <= 1'b1;
      rd_done  <= 1'b0;
    end else begin
      rd_load <= 1'b0;
      if (rd_busy) begin
        if (rd_wait == 5'd0) begin
          rd_value <= rb_end;
          rd_busy  <= 1'b0;
          rd_done  <= 1'b1;
        end else rd_wait <= rd_wait - 5'd1;
      end
    end

  // READ DATA
  logic [15:0] read_word;

  always_ff @(posedge clk)
    if (!rst_n) rdata <= '0;
    else        rdata <= read_word;

  always_comb
    if (addr_q[7]) read_word = '0;
    else
      case (addr_q)
        8'h00:   read_word = {10'd0, ckofs_pol, 2'd0, recentre_en, mode};
        8'h01:   read_word = {7'd0, rd_done, leader, state == S_FAIL, state == S_READY || state == S_WINDOW, state};
        8'h02:   read_word = {4'd0, cause_lane, 3'd0, cause};
        8'h03:   read_word = fail_mask;
        8'h04:   read_word = {9'd0, steps};
        8'h05:   read_word = {3'd0, zd, 3'd0, zu};
        8'h06:   read_word = lane_en;
        8'h07:   read_word = {half_width, 1'b0, window, settle};
        8'h08:   read_word = {8'd0, step_limit};
        8'h09:   read_word = {8'd0, ack_limit};
        8'h0a:   read_word = {8'd0, check_words};
        8'h0b:   read_word = {8'd0, interval};
        8'h0c:   read_word = cycles;
        8'h0d:   read_word = windows;
        8'h0e:   read_word = {8'd0, restarts};
        8'h0f:   read_word = {sb_sync, sb_out};
        8'h10:   read_word = {9'd0, rd_field, rd_lane};
        8'h11:   read_word = {rd_done, 3'd0, rd_lane, rd_value};
        default: read_word = '0;
      endcase

endmodule
