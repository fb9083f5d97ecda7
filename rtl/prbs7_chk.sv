// Self-synchronising PRBS7 checker of a lane's received word: each slicer's stream and the interleaved one.
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,       // bit 0 first in time, bit 2j the even slicer's decision j
  input  logic        count,      // add this word's errors
  input  logic        clear,
  output logic        bad_even,   // this word has an error
  output logic        bad_odd,
  output logic        bad_word,
  output logic        locked,
  output logic [7:0]  errors      // saturating
);

  logic [13:0] history;           // last fourteen bits, bit 13 the oldest
  logic [29:0] stream;            // stream[0] the oldest
  logic [7:0]  miss_even, miss_odd, even, odd;
  logic [15:0] miss_word;
  logic        stuck_even, stuck_odd, stuck_word;
  logic [1:0]  clean;

  // PREDICTION FROM THE DECISIONS THEMSELVES
  // Each slicer takes every other bit of PRBS7, which is PRBS7 again, so its bit follows from its own
  // bits seven and six before it, fourteen and twelve in the interleaved stream.
  for (genvar n = 0; n < 14; n++) begin : g_history
    assign stream[n] = history[13-n];
  end
  assign stream[29:14] = word;

  for (genvar j = 0; j < 8; j++) begin : g_slicer
    assign even[j]      = word[2*j];
    assign odd[j]       = word[2*j+1];
    assign miss_even[j] = stream[14+2*j] ^ stream[2*j] ^ stream[2*j+2];
    assign miss_odd[j]  = stream[15+2*j] ^ stream[1+2*j] ^ stream[3+2*j];
  end
  for (genvar i = 0; i < 16; i++) begin : g_word
    assign miss_word[i] = stream[14+i] ^ stream[7+i] ^ stream[8+i];
  end

  // A word of equal bits never occurs in PRBS7 at these widths, and an all-zero history predicts
  // zeros without a miss, so a stuck slicer is caught here and counted as wholly in error.
  assign stuck_even = (even == '0) || (even == '1);
  assign stuck_odd  = (odd == '0) || (odd == '1);
  assign stuck_word = (word == '0) || (word == '1);
  assign bad_even   = stuck_even || (miss_even != '0);
  assign bad_odd    = stuck_odd || (miss_odd != '0);
  assign bad_word   = stuck_word || (miss_word != '0);

  assign locked = (clean == 2'd3);

  // ERROR COUNT
  // The slicers' missed bits, eight for a stuck slicer, and one for a word whose slicers are each clean
  // but interleave wrongly. The word's count is registered before it is added, so errors lags count by a
  // cycle.
  logic [4:0] nerr, nerr_q;
  logic       count_q, clear_q;

  always_comb begin
    nerr = '0;
    if (stuck_even) nerr = 5'd8;
    else for (int j = 0; j < 8; j++) nerr = nerr + 5'(miss_even[j]);
    if (stuck_odd) nerr = nerr + 5'd8;
    else for (int j = 0; j < 8; j++) nerr = nerr + 5'(miss_odd[j]);
    if (bad_word && !bad_even && !bad_odd) nerr = 5'd1;
  end

  always_ff @(posedge clk)
    if (!rst_n) begin
      history <= '0;
      clean   <= '0;
      count_q <= 1'b0;
      clear_q <= 1'b0;
    end else begin
      history <= {stream[16], stream[17], stream[18], stream[19], stream[20], stream[21], stream[22],
                  stream[23], stream[24], stream[25], stream[26], stream[27], stream[28], stream[29]};
      clean   <= (bad_even || bad_odd || bad_word) ? 2'd0 : (locked ? clean : clean + 2'd1);
      count_q <= count;
      clear_q <= clear;
    end

  always_ff @(posedge clk) begin
    nerr_q <= nerr;
    if (!rst_n || clear_q) errors <= '0;
    else if (count_q) errors <= (9'(errors) + 9'(nerr_q) > 9'd255) ? 8'd255 : errors + 8'(nerr_q);
  end

endmodule
