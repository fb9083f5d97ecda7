// Self-synchronising PRBS7 checker for one slicer's decisions, with a saturating error count (COUNT 1:
// a flag that any bit was in error).
module prbs7_chk #(
  parameter int WIDTH = 8,
  parameter int COUNT = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] word,
  input  logic             count,     // add this word's errors
  input  logic             clear,
  output logic             bad,       // this word has an error
  output logic             locked,
  output logic [COUNT-1:0] errors
);

  localparam int ERRW = $clog2(WIDTH + 1);

  logic [6:0]      history;          // last seven decisions, bit 6 the oldest
  logic [WIDTH+6:0] stream;           // stream[0] the oldest
  logic [WIDTH-1:0] miss;
  logic            stuck;
  logic [1:0]      clean;

  // PREDICTION FROM THE DECISIONS THEMSELVES
  for (genvar n = 0; n < 7; n++) begin : g_history
    assign stream[n] = history[6-n];
  end
  assign stream[WIDTH+6:7] = word;
  for (genvar i = 0; i < WIDTH; i++) begin : g_miss
    assign miss[i] = stream[i+7] ^ stream[i] ^ stream[i+1];
  end

  // A word of equal bits never occurs in PRBS7 at this width, and an all-zero history predicts
  // zeros without a miss, so a stuck slicer is caught here and counted as wholly in error.
  assign stuck = (word == '0) || (word == '1);
  assign bad   = stuck || (miss != '0);

  assign locked = (clean == 2'd3);

  // The word's count is registered before it is added, so errors lags count by a cycle.
  logic count_q, clear_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      history <= '0;
      clean   <= '0;
      count_q <= 1'b0;
      clear_q <= 1'b0;
    end else begin
      for (int n = 0; n < 7; n++) history[6-n] <= stream[WIDTH+n];
      clean   <= bad ? 2'd0 : (locked ? clean : clean + 2'd1);
      count_q <= count;
      clear_q <= clear;
    end

  if (COUNT == 1) begin : g_flag
    // a one-bit count needs no sum: any word in error sets it
    logic bad_q;

    always_ff @(posedge clk) begin
      bad_q <= bad;
      if (!rst_n || clear_q)     errors <= '0;
      else if (count_q && bad_q) errors <= '1;
    end
  end else begin : g_count
    logic [ERRW-1:0] nerr, nerr_q;

    always_comb begin
      nerr = '0;
      if (stuck) nerr = ERRW'(WIDTH);
      else for (int i = 0; i < WIDTH; i++) nerr = nerr + ERRW'(miss[i]);
    end

    always_ff @(posedge clk) begin
      nerr_q <= nerr;
      if (!rst_n || clear_q) errors <= '0;
      else if (count_q) begin
        if ({1'b0, errors} + (COUNT+1)'(nerr_q) > (COUNT+1)'({COUNT{1'b1}})) errors <= '1;
        else errors <= errors + COUNT'(nerr_q);
      end
    end
  end

endmodule
