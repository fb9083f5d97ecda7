// Scan book-keeping shared by a group of lanes, one lane a cycle: each slicer's eye, crossing and UI over
// a phase scan, and the echo's top and edge over the echo scans.
module scan_unit
  import dael_pkg::*;
  import scan_track_pkg::*;
#(
  parameter int N = LANES / 2      // lanes of the group
) (
  input  logic        clk,
  input  logic        rst_n,      // synchronous

  // the sequencer's broadcast, as the group's first lane takes it a cycle later
  input  logic [5:0]  op_in,
  input  logic [9:0]  arg_in,

  // each lane's window sum and flags, ph and scan target
  input  logic [N-1:0][11:0] acc,
  input  logic [N-1:0] open_even,
  input  logic [N-1:0] open_odd,
  input  logic [N-1:0][5:0] code,
  input  logic [N-1:0][6:0] target,

  // each lane's scan, to the engine
  output logic [N-1:0][6:0] eye_even,
  output logic [N-1:0] eye_found_even,
  output logic [N-1:0] eye_whole_even,
  output logic [N-1:0][6:0] cross_even,
  output logic [N-1:0] cross_found_even,
  output logic [N-1:0][6:0] eye_odd,
  output logic [N-1:0] eye_found_odd,
  output logic [N-1:0] eye_whole_odd,
  output logic [N-1:0][6:0] cross_odd,
  output logic [N-1:0] cross_found_odd,
  output logic [N-1:0][6:0] ui_half,
  output logic [N-1:0] ui_valid,

  // to one lane: what a scan found, and a scan that found nothing
  output logic [N-1:0] wr,
  output logic [N-1:0] fail,
  output logic [1:0]  wr_sel,     // TRK_CROSS, TRK_TOP or TRK_EDGE
  output logic [6:0]  wr_code     // TRK_CROSS: [6] known, [5:0] the even crossing, else the even eye;
                                  //  TRK_TOP: [5:0] the top's ph; TRK_EDGE: [6] after the top, [5:0] its ph
);

  localparam int LW = $clog2(N);

  // ECHO TOP AND EDGE OF ONE LANE
  // The top is the run of codes within a tolerance of the largest score; the edge is the code nearest
  // the top, after it if it can, where the score has fallen to half the largest.
  typedef struct packed {
    logic        top_seen;
    logic        top_in;
    logic [11:0] top_max;
    logic [5:0]  top_start;
    logic [5:0]  top_end;
    logic [5:0]  top_ph;
    logic        low_before_v;
    logic [5:0]  low_before;
    logic        edge_v;
    logic [5:0]  edge_code;
  } echo_t;

  // At reset only the flags. The top's ph is written at the top scan's end, before an edge scan reads it;
  // the other values are written by the operation that sets their flag, but an edge scan that found
  // nothing still hands its lane the stale point below the top, and fails that lane.
  function automatic echo_t echo_reset(input echo_t e);
    echo_t n;
    n              = e;
    n.top_seen     = 1'b0;
    n.top_in       = 1'b0;
    n.low_before_v = 1'b0;
    n.edge_v       = 1'b0;
    return n;
  endfunction

  // the odd slicer's state without its UI, which is never read
  function automatic track_t odd_only(input track_t s);
    track_t n;
    n               = s;
    n.is_full       = 1'b0;
    n.prev_found    = 1'b0;
    n.prev_crossing = '0;
    n.ui            = '0;
    n.ui_found      = 1'b0;
    return n;
  endfunction

  // STATE OF EVERY LANE OF THE GROUP
  track_t even_st [N];
  track_t odd_st [N];
  echo_t  echo_st [N];

  // PASS OVER THE LANES
  // As in the engine: an operation reaches lane l l + 1 cycles after the sequencer issues it, and the pass
  // visits lane l in that cycle. The sequencer leaves SCAN_PASS cycles between two of these operations.
  logic [5:0]    pass_op;
  logic          pass_full;
  logic [5:0]    pass_tol;       // the echo top's tolerance, a sixteenth of a full window's score
  logic [LW-1:0] pass_lane;
  logic          pass_on;

  always_ff @(posedge clk)
    if (!rst_n) begin
      pass_on   <= 1'b0;
      pass_lane <= '0;
      pass_op   <= OP_NOP;
      pass_full <= 1'b0;
      pass_tol  <= '0;
    end else if (scan_op(op_in)) begin
      pass_on   <= 1'b1;
      pass_lane <= '0;
      pass_op   <= op_in;
      pass_full <= (arg_in[5:0] == 6'd0);
      pass_tol  <= arg_in[9:4];
    end else if (pass_on) begin
      pass_lane <= pass_lane + 1'b1;
      if (pass_lane == LW'(N - 1)) pass_on <= 1'b0;
    end

  // STAGE 1: THE VISITED LANE
  typedef struct packed {
    logic          on;
    logic [LW-1:0] lane;
    logic [5:0]    op;
    logic          clear, take, finish, full;
    logic          open_even, open_odd;
    logic [5:0]    code;
    logic [6:0]    target;
    logic [5:0]    tol;
    logic [11:0]   score;       // |acc|
    track_t        even, odd;
    echo_t         echo;
  } visit_t;

  visit_t      s1, s2;
  logic [11:0] acc_v;

  assign acc_v = acc[pass_lane];

  always_ff @(posedge clk) begin
    s1.on        <= rst_n && pass_on;
    s1.lane      <= pass_lane;
    s1.op        <= pass_op;
    s1.tol       <= pass_tol;
    s1.score     <= acc_v[11] ? 12'(-acc_v) : acc_v;
    s1.clear     <= pass_op == OP_SCANCLR;
    s1.take      <= pass_op == OP_SCANTAKE;
    s1.finish    <= pass_op == OP_SCANEND;
    s1.full      <= pass_full;
    s1.open_even <= open_even[pass_lane];
    s1.open_odd  <= open_odd[pass_lane];
    s1.code      <= code[pass_lane];
    s1.target    <= target[pass_lane];
    s1.even      <= even_st[pass_lane];
    s1.odd       <= odd_st[pass_lane];
    s1.echo      <= echo_st[pass_lane];
  end

  // STAGE 2: CANDIDATES
  track_cand_t cand_even, cand_odd;
  logic        top_new, top_near, top_low, top_higher, ph_before, ph_after;
  logic [5:0]  top_mid;
  logic [12:0] top_above;
  logic [11:0] top_below;

  assign top_above = 13'(s1.echo.top_max) + 13'(s1.tol);
  assign top_below = (s1.echo.top_max > 12'(s1.tol)) ? s1.echo.top_max - 12'(s1.tol) : 12'd0;

  always_ff @(posedge clk) begin
    s2         <= s1;
    s2.on      <= rst_n && s1.on;
    cand_even  <= track_cand(s1.even, s1.target);
    cand_odd   <= track_cand(s1.odd, s1.target);
    top_new    <= !s1.echo.top_seen || 13'(s1.score) > top_above;
    top_near   <= s1.score >= top_below;
    top_higher <= s1.score > s1.echo.top_max;
    top_low    <= s1.score <= (s1.echo.top_max >> 1);
    ph_before  <= s1.code < s1.echo.top_ph;
    ph_after   <= s1.code > s1.echo.top_ph;
    top_mid    <= 6'((7'(s1.echo.top_start) + 7'(s1.echo.top_end)) >> 1);
  end

  // STAGE 3: THE STEP, WRITTEN BACK
  track_t next_even, next_odd;
  echo_t  next_echo;
  logic   closing_even, closing_odd, found_even, found_odd, none;

  always_comb begin
    next_even    = track_next(s2.even, cand_even, s2.clear, s2.full, s2.take, s2.finish, s2.code, s2.open_even);
    next_odd     = odd_only(track_next(s2.odd, cand_odd, s2.clear, s2.full, s2.take, s2.finish, s2.code,
                                       s2.open_odd));
    closing_even = track_closing(s2.even, cand_even, s2.clear, s2.take, s2.finish, s2.open_even);
    closing_odd  = track_closing(s2.odd, cand_odd, s2.clear, s2.take, s2.finish, s2.open_odd);
  end

  always_comb begin
    next_echo = s2.echo;
    case (s2.op)
      OP_TOPCLR: begin
        next_echo.top_seen = 1'b0;
        next_echo.top_in   = 1'b0;
        next_echo.top_max  = '0;
      end
      OP_TOPTAKE:
        if (top_new) begin
          next_echo.top_seen  = 1'b1;
          next_echo.top_in    = 1'b1;
          next_echo.top_max   = s2.score;
          next_echo.top_start = s2.code;
          next_echo.top_end   = s2.code;
        end else if (top_near) begin
          if (s2.echo.top_in) next_echo.top_end = s2.code;
          if (top_higher) next_echo.top_max = s2.score;
        end else next_echo.top_in = 1'b0;
      OP_TOPEND: begin
        next_echo.top_ph       = top_mid;
        next_echo.low_before_v = 1'b0;
        next_echo.edge_v       = 1'b0;
      end
      OP_EDGETAKE:
        if (top_low) begin
          if (ph_before) begin
            next_echo.low_before_v = 1'b1;
            next_echo.low_before   = s2.code;
          end else if (ph_after && !s2.echo.edge_v) begin
            next_echo.edge_v    = 1'b1;
            next_echo.edge_code = s2.code;
          end
        end
      default: ;
    endcase
  end

  // an eye, or a crossing with a known UI, is something to centre on; a scan that ends with neither for
  // either slicer fails the lane, and so do an echo scan with no top and one with no edge
  assign found_even = s2.even.eye_found || (s2.even.crossing_found && s2.even.ui_found);
  assign found_odd  = s2.odd.eye_found || (s2.odd.crossing_found && s2.even.ui_found);
  assign none       = (s2.finish && (!(found_even || closing_even) || !(found_odd || closing_odd)))
                   || (s2.op == OP_TOPEND && !s2.echo.top_seen)
                   || (s2.op == OP_EDGEEND && !(s2.echo.edge_v || s2.echo.low_before_v));

  always_ff @(posedge clk)
    if (!rst_n)
      for (int l = 0; l < N; l++) begin
        even_st[l] <= track_reset(even_st[l]);
        odd_st[l]  <= odd_only(track_reset(odd_st[l]));
        echo_st[l] <= echo_reset(echo_st[l]);
      end
    else if (s2.on) begin
      even_st[s2.lane] <= next_even;
      odd_st[s2.lane]  <= next_odd;
      echo_st[s2.lane] <= next_echo;
    end

  // WRITE TO THE LANE
  // After every phase-scan operation the code that a local scan would centre on; after an echo scan's
  // end the top's or the edge's ph.
  logic          w_on, w_fail;
  logic [LW-1:0] w_lane;

  always_ff @(posedge clk)
    if (!rst_n) begin
      w_on    <= 1'b0;
      w_fail  <= 1'b0;
      w_lane  <= '0;
      wr_sel  <= TRK_CROSS;
      wr_code <= '0;
    end else begin
      w_on   <= s2.on && (s2.clear || s2.take || s2.finish || s2.op == OP_TOPEND || s2.op == OP_EDGEEND);
      w_fail <= s2.on && none;
      w_lane <= s2.lane;
      case (s2.op)
        OP_TOPEND: begin
          wr_sel  <= TRK_TOP;
          wr_code <= {1'b0, top_mid};
        end
        OP_EDGEEND: begin
          wr_sel  <= TRK_EDGE;
          wr_code <= {s2.echo.edge_v, s2.echo.edge_v ? s2.echo.edge_code : s2.echo.low_before};
        end
        default: begin
          wr_sel  <= TRK_CROSS;
          wr_code <= {next_even.crossing_found || next_even.eye_found,
                      next_even.crossing_found ? next_even.crossing[6:1] : next_even.eye[6:1]};
        end
      endcase
    end

  always_comb
    for (int l = 0; l < N; l++) begin
      wr[l]   = w_on && w_lane == LW'(l);
      fail[l] = w_fail && w_lane == LW'(l);
    end

  // OUTPUTS
  /* verilator lint_off UNUSEDSIGNAL */
  track_t even_l, odd_l;      // the run state stays inside the unit
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb
    for (int l = 0; l < N; l++) begin
      even_l              = even_st[l];
      odd_l               = odd_st[l];
      eye_even[l]         = even_l.eye;
      eye_found_even[l]   = even_l.eye_found;
      eye_whole_even[l]   = even_l.eye_whole;
      cross_even[l]       = even_l.crossing;
      cross_found_even[l] = even_l.crossing_found;
      eye_odd[l]          = odd_l.eye;
      eye_found_odd[l]    = odd_l.eye_found;
      eye_whole_odd[l]    = odd_l.eye_whole;
      cross_odd[l]        = odd_l.crossing;
      cross_found_odd[l]  = odd_l.crossing_found;
      ui_half[l]          = even_l.ui;
      ui_valid[l]         = even_l.ui_found;
    end

  logic unused;
  assign unused = ^{s2.target, s2.tol};

endmodule
