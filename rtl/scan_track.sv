// Eye and crossing book-keeping of one slicer over a scan of ph.
module scan_track #(
  parameter int MIN_EYE = 6            // shorter open runs are noise inside a crossing
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,          // a scan starts
  input  logic       full,           // it covers every code, so its crossings give one UI
  input  logic       take,           // one code measured
  input  logic       finish,         // the scan ends
  input  logic [5:0] code,
  input  logic       open,           // no error at this code
  input  logic [6:0] target,         // half codes
  output logic [6:0] eye,            // centre of the open run nearest the target, half codes
  output logic       eye_found,
  output logic       eye_whole,      // closed on both sides within the scan
  output logic [6:0] crossing,       // centre of the crossing nearest the target
  output logic       crossing_found,
  output logic [6:0] ui,             // one UI, half codes
  output logic       ui_found,
  output logic       eye_closing     // an eye is taken this cycle
);

  logic       first, in_open, from_start, is_full, prev_found;
  logic [5:0] start, last;
  logic [6:0] eye_distance, crossing_distance, prev_crossing;

  // A crossing stays pending while the open run after it is short, so that an open code inside a
  // crossing neither splits it nor counts as an eye.
  logic       pending, pending_from_start;
  logic [5:0] pending_start, pending_last;

  logic       short_run, turn, absorb, take_eye, take_crossing, crossing_whole, cut_crossing;
  logic [6:0] eye_centre, crossing_centre;
  logic       eye_nearer, crossing_nearer;

  // CANDIDATES
  // Sums are registered from the run state, and their distances to the target a cycle later, so a take
  // reads them two cycles late. The sequencer leaves TRACK_LAG cycles after a take before the scan ends,
  // and every other take or clear is further apart.
  logic [6:0] pending_centre, cut_centre, pending_gap, cut_gap;
  logic       pending_nearer, cut_nearer;
  logic [6:0] pending_ui;

  function automatic logic [6:0] gap(input logic [6:0] centre, input logic [6:0] to);
    return (centre > to) ? centre - to : to - centre;
  endfunction

  // No reset: each is a function of the run state, which a clear or a reset sets.
  always_ff @(posedge clk) begin
    short_run      <= (7'(last) - 7'(start)) < 7'(MIN_EYE - 1);
    eye_centre     <= 7'(start) + 7'(last);
    pending_centre <= 7'(pending_start) + 7'(pending_last);
    cut_centre     <= 7'(in_open ? pending_start : start) + 7'(last);
    eye_nearer     <= gap(eye_centre, target) < eye_distance;
    pending_nearer <= gap(pending_centre, target) < crossing_distance;
    cut_nearer     <= gap(cut_centre, target) < crossing_distance;
    pending_ui     <= pending_centre - prev_crossing;
    pending_gap    <= gap(pending_centre, target);
    cut_gap        <= gap(cut_centre, target);
  end

  assign turn   = !first && take && (open != in_open);
  assign absorb = turn && in_open && short_run && pending;

  // an eye is taken when a long open run ends, or at the end of the scan
  assign take_eye    = !first && in_open && !(short_run && pending) && ((turn && !absorb) || finish);
  assign eye_closing = take_eye;

  // a crossing is taken when the eye after it is taken, or when the scan ends inside it
  assign cut_crossing    = !first && finish && (!in_open || (short_run && pending));
  assign take_crossing   = cut_crossing || (take_eye && pending);
  assign crossing_centre = cut_crossing ? cut_centre : pending_centre;
  assign crossing_nearer = cut_crossing ? cut_nearer : pending_nearer;
  assign crossing_whole  = !cut_crossing && !pending_from_start;

  always_ff @(posedge clk)
    if (!rst_n) begin
      first              <= 1'b1;
      in_open            <= 1'b0;
      from_start         <= 1'b1;
      is_full            <= 1'b0;
      start              <= '0;
      last               <= '0;
      pending            <= 1'b0;
      pending_from_start <= 1'b0;
      pending_start      <= '0;
      pending_last       <= '0;
      eye                <= '0;
      eye_found          <= 1'b0;
      eye_whole          <= 1'b0;
      eye_distance       <= '0;
      crossing           <= '0;
      crossing_found     <= 1'b0;
      crossing_distance  <= '0;
      prev_found         <= 1'b0;
      prev_crossing      <= '0;
      ui                 <= '0;
      ui_found           <= 1'b0;
    end else if (clear) begin
      first          <= 1'b1;
      is_full        <= full;
      pending        <= 1'b0;
      eye_found      <= 1'b0;
      eye_whole      <= 1'b0;
      crossing_found <= 1'b0;
      prev_found     <= 1'b0;
      if (full) ui_found <= 1'b0;
    end else begin
      if (take_eye) begin
        // an eye closed on both sides is preferred, then the one nearest the target
        if (!eye_found || (!from_start && !finish && !eye_whole)
            || ((!from_start && !finish) == eye_whole && eye_nearer)) begin
          eye          <= eye_centre;
          eye_found    <= 1'b1;
          eye_whole    <= !from_start && !finish;
          eye_distance <= gap(eye_centre, target);
        end
      end

      if (take_crossing) begin
        pending <= 1'b0;
        if (!crossing_found || crossing_nearer) begin
          crossing          <= crossing_centre;
          crossing_found    <= 1'b1;
          crossing_distance <= cut_crossing ? cut_gap : pending_gap;
        end
        if (is_full && crossing_whole) begin
          if (prev_found) begin
            ui       <= pending_ui;
            ui_found <= 1'b1;
          end
          prev_found    <= 1'b1;
          prev_crossing <= crossing_centre;
        end
      end

      if (take) begin
        last <= code;
        if (first) begin
          start      <= code;
          in_open    <= open;
          from_start <= 1'b1;
          first      <= 1'b0;
        end else if (absorb) begin
          // the short open run and the crossing before it become one crossing again
          start      <= pending_start;
          in_open    <= 1'b0;
          from_start <= pending_from_start;
          pending    <= 1'b0;
        end else if (turn) begin
          if (!open) begin
            start      <= code;
            in_open    <= 1'b0;
            from_start <= 1'b0;
          end else begin
            pending            <= 1'b1;
            pending_start      <= start;
            pending_last       <= last;
            pending_from_start <= from_start;
            start              <= code;
            in_open            <= 1'b1;
            from_start         <= 1'b0;
          end
        end
      end
    end

endmodule
