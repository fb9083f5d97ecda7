// Eye and crossing book-keeping of one slicer over a scan of ph: its state and its step, as functions
// that the shared scan unit applies to the lane that it visits.
package scan_track_pkg;

  localparam int MIN_EYE = 6;          // shorter open runs are noise inside a crossing

  // STATE OF ONE SLICER'S SCAN
  // A crossing stays pending while the open run after it is short, so that an open code inside a
  // crossing neither splits it nor counts as an eye.
  typedef struct packed {
    logic       first;                 // no code taken since the scan started
    logic       in_open;
    logic       from_start;            // the present run began at the scan's first code
    logic       is_full;               // the scan covers every code, so its crossings give one UI
    logic [5:0] start;
    logic [5:0] last;
    logic       pending;
    logic       pending_from_start;
    logic [5:0] pending_start;
    logic [5:0] pending_last;
    logic [6:0] eye;                   // centre of the open run nearest the target, half codes
    logic       eye_found;
    logic       eye_whole;             // closed on both sides within the scan
    logic [6:0] crossing;              // centre of the crossing nearest the target, half codes
    logic       crossing_found;
    logic       prev_found;
    logic [6:0] prev_crossing;
    logic [6:0] ui;                    // one UI, half codes
    logic       ui_found;
  } track_t;

  // At reset: nothing found. Only the flags are reset. The eye and the crossing are also read while their
  // flag is clear (the engine centres a lane whose scan found nothing on its stale eye), but only for a
  // lane that the scan's end has failed; before the first scan they are unknown.
  function automatic track_t track_reset(input track_t s);
    track_t n;
    n                = s;
    n.first          = 1'b1;
    n.is_full        = 1'b0;
    n.pending        = 1'b0;
    n.eye_found      = 1'b0;
    n.eye_whole      = 1'b0;
    n.crossing_found = 1'b0;
    n.prev_found     = 1'b0;
    n.ui_found       = 1'b0;
    return n;
  endfunction

  // CANDIDATES
  // Sums of the run state and their distances to the target, taken a pipeline stage before the step.
  typedef struct packed {
    logic       short_run;
    logic [6:0] eye_centre;
    logic [6:0] pending_centre;
    logic [6:0] cut_centre;
    logic       eye_nearer;
    logic       pending_nearer;
    logic       cut_nearer;
    logic [6:0] pending_ui;
  } track_cand_t;

  function automatic logic [6:0] gap(input logic [6:0] centre, input logic [6:0] to);
    return (centre > to) ? centre - to : to - centre;
  endfunction

  // The distance of the eye and of the crossing kept so far is read again from their centres: the target
  // stays the same through a scan. The flags and the UI of the state are not read here.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic track_cand_t track_cand(input track_t s, input logic [6:0] target);
    track_cand_t c;
    c.short_run      = (7'(s.last) - 7'(s.start)) < 7'(MIN_EYE - 1);
    c.eye_centre     = 7'(s.start) + 7'(s.last);
    c.pending_centre = 7'(s.pending_start) + 7'(s.pending_last);
    c.cut_centre     = 7'(s.in_open ? s.pending_start : s.start) + 7'(s.last);
    c.eye_nearer     = gap(c.eye_centre, target) < gap(s.eye, target);
    c.pending_nearer = gap(c.pending_centre, target) < gap(s.crossing, target);
    c.cut_nearer     = gap(c.cut_centre, target) < gap(s.crossing, target);
    c.pending_ui     = c.pending_centre - s.prev_crossing;
    return c;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // STEP
  // clear: a scan starts; take: one code measured (open: no error there); finish: the scan ends.

  // An eye is taken when a long open run ends, or at the end of the scan.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic track_closing(input track_t s, input track_cand_t c, input logic clear,
                                         input logic take, input logic finish, input logic open);
    logic turn, absorb;
    turn   = !s.first && take && (open != s.in_open);
    absorb = turn && s.in_open && c.short_run && s.pending;
    return !clear && !s.first && s.in_open && !(c.short_run && s.pending) && ((turn && !absorb) || finish);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic track_t track_next(input track_t s, input track_cand_t c, input logic clear,
                                        input logic full, input logic take, input logic finish,
                                        input logic [5:0] code, input logic open);
    track_t     n;
    logic       turn, absorb, take_eye, cut_crossing, take_crossing, crossing_whole, crossing_nearer;
    logic [6:0] crossing_centre;

    turn     = !s.first && take && (open != s.in_open);
    absorb   = turn && s.in_open && c.short_run && s.pending;
    take_eye = track_closing(s, c, clear, take, finish, open);

    // a crossing is taken when the eye after it is taken, or when the scan ends inside it
    cut_crossing    = !s.first && finish && (!s.in_open || (c.short_run && s.pending));
    take_crossing   = cut_crossing || (take_eye && s.pending);
    crossing_centre = cut_crossing ? c.cut_centre : c.pending_centre;
    crossing_nearer = cut_crossing ? c.cut_nearer : c.pending_nearer;
    crossing_whole  = !cut_crossing && !s.pending_from_start;

    n = s;
    if (clear) begin
      n.first          = 1'b1;
      n.is_full        = full;
      n.pending        = 1'b0;
      n.eye_found      = 1'b0;
      n.eye_whole      = 1'b0;
      n.crossing_found = 1'b0;
      n.prev_found     = 1'b0;
      if (full) n.ui_found = 1'b0;
    end else begin
      if (take_eye) begin
        // an eye closed on both sides is preferred, then the one nearest the target
        if (!s.eye_found || (!s.from_start && !finish && !s.eye_whole)
            || ((!s.from_start && !finish) == s.eye_whole && c.eye_nearer)) begin
          n.eye       = c.eye_centre;
          n.eye_found = 1'b1;
          n.eye_whole = !s.from_start && !finish;
        end
      end

      if (take_crossing) begin
        n.pending = 1'b0;
        if (!s.crossing_found || crossing_nearer) begin
          n.crossing       = crossing_centre;
          n.crossing_found = 1'b1;
        end
        if (s.is_full && crossing_whole) begin
          if (s.prev_found) begin
            n.ui       = c.pending_ui;
            n.ui_found = 1'b1;
          end
          n.prev_found    = 1'b1;
          n.prev_crossing = crossing_centre;
        end
      end

      if (take) begin
        n.last = code;
        if (s.first) begin
          n.start      = code;
          n.in_open    = open;
          n.from_start = 1'b1;
          n.first      = 1'b0;
        end else if (absorb) begin
          // the short open run and the crossing before it become one crossing again
          n.start      = s.pending_start;
          n.in_open    = 1'b0;
          n.from_start = s.pending_from_start;
          n.pending    = 1'b0;
        end else if (turn) begin
          if (!open) begin
            n.start      = code;
            n.in_open    = 1'b0;
            n.from_start = 1'b0;
          end else begin
            n.pending            = 1'b1;
            n.pending_start      = s.start;
            n.pending_last       = s.last;
            n.pending_from_start = s.from_start;
            n.start              = code;
            n.in_open            = 1'b1;
            n.from_start         = 1'b0;
          end
        end
      end
    end
    return n;
  endfunction

endpackage
