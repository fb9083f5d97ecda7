// One lane's scan results: the echo lag, top and edge, then the overlap of both slicers' eyes over ph.
module scan_track
  import dael_pkg::*;
(
  input  logic        clk,
  input  op_t         op,         // as the lane registered it
  input  logic [7:0]  arg,        // as the operation's own argument
  input  logic [10:0] score,      // |acc|
  input  logic [5:0]  code,       // ph
  input  logic [5:0]  base,       // ph where the scan started: the echo top, in the edge's scan
  input  logic        open_even,  // no PRBS7 error on the slicer in the last window
  input  logic        open_odd,

  output logic        fail,       // this operation's scan found nothing
  output logic [6:0]  best_lag,
  output logic [5:0]  top_ph,     // at the top scan's end
  output logic [5:0]  edge_ph,
  output logic        edge_after, // the edge lies after the top

  output logic        found,      // an overlap of both eyes in the last phase scan
  output logic [5:0]  best_start, // its first code and its length less one
  output logic [5:0]  best_len,
  output logic signed [7:0] skew, // odd run's centre less the even run's, half codes
  output logic signed [6:0] skew_start,   // odd run's start less the even run's
  output logic        start_cut,  // a run began with the scan, so its start is not an edge of the eye
  output logic        end_cut,    // a run ended with the scan
  output logic        gap_valid,  // the gap next to a cut best overlap
  output logic [6:0]  gap,        // its first and last code, summed
  output logic [5:0]  ui,         // codes from one overlap to the next in a whole scan
  output logic        ui_valid
);

  localparam int MIN_EYE = 6;     // shorter open runs are noise inside a crossing, for the UI
  localparam int MIN_GAP = 4;     // shorter closed runs are noise inside an eye, for the UI

  // STATE
  // The echo scans end before the first phase scan of a bring-up, so both keep their state in one
  // register, and every scan starts with its clear. A lane's UI is found again by every whole phase scan
  // after the echo steps. Nothing here is reset: the lanes' codes take nothing from it before a clear.
  typedef struct packed {
    logic        first;           // no code taken since the scan started
    logic        full;            // the scan covers every code
    logic        even_in, odd_in; // open at the last code
    logic        even_from, odd_from;   // the present run began at the scan's first code
    logic        found;
    logic        pend_even, pend_odd;   // the run holding the best overlap has not ended yet
    logic        start_cut;       // a run that holds the best overlap began at the scan's first code
    logic        end_cut;         // one ended with the scan
    logic        prev_valid;
    logic        continuing;      // the present overlap continues the last one past a short gap
    logic        gap_wanted;      // the best overlap began with the scan: the gap after it places its eye
    logic        gap_valid;
    logic [6:0]  gap;             // first and last code of the gap next to a cut best overlap, summed
    logic        ui_valid;
    logic [5:0]  even_start, odd_start;
    logic [5:0]  best_start, best_len;
    logic [5:0]  prev_end;
    logic [5:0]  ui;
    logic signed [7:0] skew;
    logic signed [6:0] skew_start;    // the odd run's start less the even run's
  } phase_t;

  typedef struct packed {
    logic        top_seen, top_in, low_valid, edge_valid;
    logic [10:0] top_max;         // also the lag search's best score
    logic [6:0]  lag;
    logic [5:0]  top_start, top_end, edge_code;
    logic [33:0] spare;
  } echo_t;

  typedef union packed {
    phase_t phase;
    echo_t  echo;
  } state_t;

  state_t st, nx;
  phase_t p, pn;
  echo_t  e, en;

  assign p = st.phase;
  assign e = st.echo;

  // PHASE SCAN
  // One run on the AND of both slicers' pass flags: the longest overlap is kept, ties going to the one
  // nearer mid-range, with the skew of the two slicers' runs that hold it. The skew is summed as the
  // runs end: odd start and end less even start and end.
  logic        even_close, odd_close, even_opens, odd_opens, overlap_close, overlap_end, better, later_nearer;
  logic [5:0]  cand_start, cand_len;
  logic [6:0]  tie_sum;
  logic signed [7:0] skew_next, last_signed;
  logic [5:0]  last;              // the code of the last take: a scan's takes are a code apart
  logic [1:0]  closing;           // even, odd: their runs end at the last code

  assign last          = (op == OP_SCANEND) ? code : code - 6'd1;
  assign even_close    = !p.first && p.even_in && !open_even;
  assign odd_close     = !p.first && p.odd_in && !open_odd;
  assign even_opens    = open_even && (p.first || !p.even_in);
  assign odd_opens     = open_odd && (p.first || !p.odd_in);
  assign overlap_close = !p.first && p.even_in && p.odd_in && !(open_even && open_odd);
  assign overlap_end   = (op == OP_SCANEND) ? (!p.first && p.even_in && p.odd_in) : overlap_close;
  assign cand_start    = (p.even_start > p.odd_start) ? p.even_start : p.odd_start;
  assign cand_len      = last - cand_start;

  // of two overlaps of one length the later is nearer mid-range when the two centres sum to less than 63
  assign tie_sum       = 7'(p.best_start) + 7'(cand_start) + 7'(cand_len);
  assign later_nearer  = tie_sum < 7'd63;
  assign better        = !p.found || cand_len > p.best_len || (cand_len == p.best_len && later_nearer);

  // the skew of a new best starts from the two runs' starts; each end is added when its run ends, or at
  // the end of the scan. Both sums are formed before the choice of a new best, which is late.
  logic [1:0]        closing_all, closing_kept;
  logic signed [7:0] start_diff;
  logic              new_best;

  function automatic logic signed [7:0] with_ends(input logic signed [7:0] from, input logic [1:0] ends,
                                                  input logic signed [7:0] at);
    case (ends)
      2'b10:   return from - at;
      2'b01:   return from + at;
      default: return from;
    endcase
  endfunction

  assign last_signed  = 8'($signed({2'b00, last}));
  assign closing_all  = (op == OP_SCANEND) ? {p.even_in, p.odd_in} : {even_close, odd_close};
  assign closing_kept = closing_all & {p.pend_even, p.pend_odd};
  assign start_diff   = 8'($signed({2'b00, p.odd_start})) - 8'($signed({2'b00, p.even_start}));
  assign new_best     = overlap_end && better;
  assign closing      = new_best ? closing_all : closing_kept;
  assign skew_next    = new_best ? with_ends(start_diff, closing_all, last_signed)
                                 : with_ends(p.skew, closing_kept, last_signed);

  always_comb begin
    pn = p;
    case (op)
      // an echo scan (arg bit 6) leaves the phase state alone
      OP_SCANCLR: if (!arg[6]) begin
        pn.first      = 1'b1;
        pn.full       = (arg[5:0] == 6'd0);
        pn.found      = 1'b0;
        pn.pend_even  = 1'b0;
        pn.pend_odd   = 1'b0;
        pn.start_cut  = 1'b0;
        pn.end_cut    = 1'b0;
        pn.prev_valid = 1'b0;
        pn.continuing = 1'b0;
        pn.gap_wanted = 1'b0;
        pn.gap_valid  = 1'b0;
        if (arg[5:0] == 6'd0) pn.ui_valid = 1'b0;
      end

      OP_SCANTAKE, OP_SCANEND: if (!p.first) begin
        pn.skew      = skew_next;
        pn.pend_even = p.pend_even && !closing[1];
        pn.pend_odd  = p.pend_odd && !closing[0];
        if ((p.pend_even || p.pend_odd) && closing != 2'b00 && op == OP_SCANEND) pn.end_cut = 1'b1;
        if (overlap_end && better) begin
          pn.found      = 1'b1;
          pn.best_start = cand_start;
          pn.best_len   = cand_len;
          pn.start_cut  = p.even_from || p.odd_from;
          pn.end_cut    = (op == OP_SCANEND);
          pn.skew_start = 7'(start_diff);
          // an overlap cut by the scan is placed from the gap at its other side
          pn.gap_wanted = (p.even_from || p.odd_from) && op == OP_SCANTAKE;
          pn.gap_valid  = op == OP_SCANEND && p.prev_valid && !(p.even_from || p.odd_from);
          pn.gap        = 7'(p.prev_end) + 7'(cand_start);
          pn.pend_even  = !closing[1];
          pn.pend_odd   = !closing[0];
        end

        // one UI from the ends of two overlaps in a whole scan with a crossing between them
        if (op == OP_SCANTAKE && overlap_close && (cand_len >= 6'(MIN_EYE - 1) || p.continuing)) begin
          if (p.full && p.prev_valid && !p.continuing) begin
            pn.ui       = last - p.prev_end;
            pn.ui_valid = 1'b1;
          end
          pn.prev_end   = last;
          pn.prev_valid = 1'b1;
          pn.continuing = 1'b0;
        end
      end

      default: ;
    endcase

    if (op == OP_SCANTAKE) begin
      if (!p.first && open_even && open_odd && !(p.even_in && p.odd_in)) begin
        pn.continuing = p.prev_valid && code - p.prev_end <= 6'(MIN_GAP);
        if (p.gap_wanted) begin
          pn.gap_wanted = 1'b0;
          pn.gap_valid  = 1'b1;
          pn.gap        = 7'(p.best_start) + 7'(p.best_len) + 7'(code);
        end
      end
      if (even_opens) begin
        pn.even_start = code;
        pn.even_from  = p.first;
      end
      if (odd_opens) begin
        pn.odd_start = code;
        pn.odd_from  = p.first;
      end
      pn.even_in = open_even;
      pn.odd_in  = open_odd;
      pn.first   = 1'b0;
    end
  end

  // ECHO LAG, TOP AND EDGE
  // The top is the run of codes within a tolerance (arg) of the largest score; the edge is the code
  // nearest the top, after it if it can, where the score has fallen to half the largest, in a scan
  // about the top. One subtractor makes every comparison with the largest score.
  logic signed [12:0] diff;
  logic signed [12:0] tolerance;

  assign diff      = (op == OP_LAGCHECK) ? 13'($signed({2'b00, arg})) - 13'($signed({2'b00, e.top_max}))
                   : 13'($signed({2'b00, score}))
                     - 13'($signed({2'b00, (op == OP_EDGETAKE) ? (e.top_max >> 1) : e.top_max}));
  assign tolerance = 13'($signed({5'b0, arg}));

  always_comb begin
    en = e;
    case (op)
      OP_LAGCLR: begin
        en.top_max = '0;
        en.lag     = '0;
      end
      OP_LAGTAKE:
        if (diff > 0) begin
          en.top_max = score;
          en.lag     = arg[6:0];
        end
      OP_TOPCLR: begin
        en.top_seen = 1'b0;
        en.top_in   = 1'b0;
        en.top_max  = '0;
      end
      OP_TOPTAKE:
        if (!e.top_seen || diff > tolerance) begin
          en.top_seen  = 1'b1;
          en.top_in    = 1'b1;
          en.top_max   = score;
          en.top_start = code;
          en.top_end   = code;
        end else if (diff >= -tolerance) begin
          if (e.top_in) en.top_end = code;
          if (diff > 0) en.top_max = score;
        end else en.top_in = 1'b0;
      OP_TOPEND: begin
        en.low_valid  = 1'b0;
        en.edge_valid = 1'b0;
      end
      OP_EDGETAKE:
        if (diff <= 0) begin
          if (code < base) begin
            en.low_valid = 1'b1;
            en.edge_code = code;
          end else if (code > base && !e.edge_valid) begin
            en.edge_valid = 1'b1;
            en.edge_code  = code;
          end
        end
      default: ;
    endcase
  end

  always_comb
    case (op)
      OP_LAGCLR, OP_LAGTAKE, OP_TOPCLR, OP_TOPTAKE, OP_TOPEND, OP_EDGETAKE: nx.echo = en;
      default: nx.phase = pn;
    endcase

  always_ff @(posedge clk) st <= nx;

  // OUTPUTS
  always_comb
    case (op)
      OP_LAGCHECK: fail = (diff > 0);
      OP_TOPEND:   fail = !e.top_seen;
      OP_EDGEEND:  fail = !(e.edge_valid || e.low_valid);
      OP_SCANEND:  fail = !pn.found;
      default:     fail = 1'b0;
    endcase

  assign best_lag   = e.lag;
  assign top_ph     = 6'((7'(e.top_start) + 7'(e.top_end)) >> 1);
  assign edge_ph    = e.edge_code;
  assign edge_after = e.edge_valid;
  assign found      = p.found;
  assign best_start = p.best_start;
  assign best_len   = p.best_len;
  assign skew       = p.skew;
  assign skew_start = p.skew_start;
  assign start_cut  = p.start_cut;
  assign end_cut    = p.end_cut;
  assign gap_valid  = p.gap_valid;
  assign gap        = p.gap;
  assign ui         = p.ui;
  assign ui_valid   = p.ui_valid;

endmodule
