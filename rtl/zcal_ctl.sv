// Driver impedance search: pull-up, then pull-down, each by bisection in both chop polarities, averaged.
module zcal_ctl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] settle,
  input  logic       cmp,          // 1: the leg is weaker than its target (chop 0)
  output logic       leg,          // 0 pull-up against the reference, 1 pull-down against pull-up
  output logic       chop,
  output logic [4:0] code,

  input  logic       wr_en,
  input  logic [4:0] wr_zu,
  input  logic [4:0] wr_zd,

  output logic [4:0] zu,
  output logic [4:0] zd,
  output logic       busy,
  output logic       fail
);

  logic [2:0] bit_index;
  logic [4:0] result, first, trial, last_code;
  logic [3:0] wait_count;
  logic [5:0] sum;
  logic [4:0] average;
  logic       raise;

  assign trial   = result | (5'd1 << bit_index);
  assign raise   = cmp ^ chop;               // chop swaps the inputs, so it inverts the decision
  assign last_code = raise ? trial : result;
  assign sum       = 6'(first) + 6'(last_code) + 6'd1;
  assign average   = 5'(sum >> 1);

  always_comb
    if (busy)     code = trial;
    else if (leg) code = zd;
    else          code = zu;

  always_ff @(posedge clk)
    if (!rst_n) begin
      zu         <= 5'd16;
      zd         <= 5'd16;
      leg        <= 1'b0;
      chop       <= 1'b0;
      bit_index  <= 3'd4;
      result     <= '0;
      first      <= '0;
      wait_count <= '0;
      busy       <= 1'b0;
      fail       <= 1'b0;
    end else if (start) begin
      leg        <= 1'b0;
      chop       <= 1'b0;
      bit_index  <= 3'd4;
      result     <= '0;
      wait_count <= '0;
      busy       <= 1'b1;
      fail       <= 1'b0;
    end else if (!busy) begin
      if (wr_en) begin
        zu <= wr_zu;
        zd <= wr_zd;
      end
    end else if (wait_count < settle) wait_count <= wait_count + 4'd1;
    else begin
      wait_count <= '0;
      if (bit_index != 3'd0) begin
        if (raise) result <= trial;
        bit_index <= bit_index - 3'd1;
      end else begin
        // one polarity done: the last decision completes its code
        bit_index <= 3'd4;
        result    <= '0;
        if (!chop) begin
          first <= last_code;
          chop  <= 1'b1;
        end else if (!leg) begin
          zu   <= average;
          leg  <= 1'b1;
          chop <= 1'b0;
        end else begin
          zd   <= average;
          busy <= 1'b0;
          fail <= (zu == 5'd0) || (zu == 5'd31) || (average == 5'd0) || (average == 5'd31);
        end
      end
    end

endmodule
