// One lane's calibration datapath: its codes, a bisection engine and the measures it takes in windows.
module lane_cal
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,       // start: the generator takes its seed
  input  logic [6:0]  seed,
  input  logic        ck_pol,     // the odd crossing moves up in ph with the ckofs code

  // broadcast by the sequencer
  input  logic [4:0]  op_in,
  input  logic [2:0]  knob_in,
  input  logic [2:0]  meas_in,
  input  logic [9:0]  arg_in,
  input  logic        acc_clr_in,
  input  logic        acc_en_in,
  input  logic        count_in,

  // register writes
  input  logic        wr_en,
  input  logic [2:0]  wr_field,
  input  logic [6:0]  wr_data,

  input  logic [15:0] rx_in,      // the slicers' decisions, bit 2j the even slicer's
  output logic [15:0] prbs_word,
  output logic [15:0] user_word,

  output logic [2:0]  rc,
  output logic [4:0]  eg,
  output logic [5:0]  ofs,
  output logic        ofs_s,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic [5:0]  ph,
  output logic [5:0]  ckofs,
  output logic        ckofs_s,

  output logic        fail,
  output logic        misplaced,  // no error-free word in the last whole scan
  output logic        locked,
  output logic        clean,
  output logic [15:0] errors
);

  // CODE REGISTERS
  logic [2:0] rc_q;
  logic [4:0] eg_q;
  logic [6:0] ofs_q;       // sign, magnitude
  logic [4:0] trime_q;
  logic [4:0] trimo_q;
  logic [5:0] ph_q;
  logic [6:0] ckofs_q;     // sign, magnitude

  assign rc        = rc_q;
  assign eg        = eg_q;
  assign ofs       = ofs_q[5:0];
  assign ofs_s     = ofs_q[6];
  assign trim_even = trime_q;
  assign trim_odd  = trimo_q;
  assign ph        = ph_q;
  assign ckofs     = ckofs_q[5:0];
  assign ckofs_s   = ckofs_q[6];

  function automatic logic signed [7:0] from_sm7(input logic [6:0] c);
    logic signed [7:0] m;
    m = $signed({2'b00, c[5:0]});
    return c[6] ? -m : m;
  endfunction

  function automatic logic signed [7:0] from_sm5(input logic [4:0] c);
    logic signed [7:0] m;
    m = $signed({4'b0000, c[3:0]});
    return c[4] ? -m : m;
  endfunction

  function automatic logic [5:0] magnitude(input logic signed [7:0] v);
    return (v < 0) ? 6'(-v) : 6'(v);
  endfunction

  // OPERATION
  // The sequencer's broadcast ends in a register at every lane, so its fan-out to sixteen lanes and
  // the lane's own decode are timed as separate cycles.
  logic [4:0] op;
  logic [2:0] knob, meas;
  logic [9:0] arg;
  logic       acc_clr, acc_en, count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      op      <= OP_NOP;
      knob    <= K_PH;
      meas    <= M_BAL;
      arg     <= '0;
      acc_clr <= 1'b0;
      acc_en  <= 1'b0;
      count   <= 1'b0;
    end else begin
      op      <= op_in;
      knob    <= knob_in;
      meas    <= meas_in;
      arg     <= arg_in;
      acc_clr <= acc_clr_in;
      acc_en  <= acc_en_in;
      count   <= count_in;
    end

  // KNOB VALUE AND RANGE
  // Registered, like the candidate codes below: the sequencer leaves ENGINE_LAG cycles after a
  // procedure starts and after each of its operations, so every candidate has settled when read.
  logic signed [7:0] kval, kmin, kmax;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kval <= '0;
      kmin <= '0;
      kmax <= '0;
    end else
      case (knob)
        K_OFS:   begin kval <= from_sm7(ofs_q);             kmin <= -8'sd63; kmax <= 8'sd63; end
        K_TRIME: begin kval <= from_sm5(trime_q);           kmin <= -8'sd15; kmax <= 8'sd15; end
        K_TRIMO: begin kval <= from_sm5(trimo_q);           kmin <= -8'sd15; kmax <= 8'sd15; end
        K_EG:    begin kval <= $signed({3'b000, eg_q});     kmin <= 8'sd0;   kmax <= 8'sd31; end
        K_RC:    begin kval <= $signed({5'b00000, rc_q});   kmin <= 8'sd0;   kmax <= 8'sd7;  end
        K_CKOFS: begin kval <= from_sm7(ckofs_q);           kmin <= -8'sd63; kmax <= 8'sd63; end
        default: begin kval <= $signed({2'b00, ph_q});      kmin <= 8'sd0;   kmax <= 8'sd63; end
      endcase

  // GENERATORS: OWN DATA AND THE ECHO REFERENCE
  logic [6:0]  gen_state, gen_next, gen_next15;
  logic [16:0] gen_bits;
  logic [6:0]  ref_state, ref_next15, ref_next16;
  logic [16:0] ref_bits;
  logic        ref_last;     // last bit of the previous reference word
  logic        ref_skip;     // advance 15 bits, one more bit of lag

  prbs7_gen u_gen (.state(gen_state), .bits(gen_bits), .next15(gen_next15), .next16(gen_next));
  prbs7_gen u_ref (.state(ref_state), .bits(ref_bits), .next15(ref_next15), .next16(ref_next16));

  assign prbs_word = gen_bits[15:0];

  logic unused_gen;
  assign unused_gen = ^{gen_bits[16], gen_next15};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    gen_state <= 7'h7f;
    else if (load) gen_state <= seed;
    else           gen_state <= gen_next;

  // RECEIVED WORD
  // Registered at the lane, so every input of the lane's logic starts at a flip-flop beside it.
  logic [15:0] rx_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rx_word <= '0;
    else        rx_word <= rx_in;

  // CHECKERS, ONE A SLICER
  logic [7:0] rx_even, rx_odd;
  logic       bad_even, bad_odd, locked_even, locked_odd;
  logic [7:0] errors_even, errors_odd;
  logic       count_clear;

  always_comb
    for (int j = 0; j < 8; j++) begin
      rx_even[j] = rx_word[2*j];
      rx_odd[j]  = rx_word[2*j+1];
    end

  assign count_clear = (op == OP_CNTCLR);

  prbs7_chk #(.WIDTH(8), .COUNT(8)) u_chk_even (
    .clk, .rst_n, .word(rx_even), .count, .clear(count_clear),
    .bad(bad_even), .locked(locked_even), .errors(errors_even)
  );
  prbs7_chk #(.WIDTH(8), .COUNT(8)) u_chk_odd (
    .clk, .rst_n, .word(rx_odd), .count, .clear(count_clear),
    .bad(bad_odd), .locked(locked_odd), .errors(errors_odd)
  );

  // The interleaved word is error-free at some code of a whole scan only when the odd slicer samples
  // next to the even one, not a UI away from it.
  logic paired;

  // The whole word is checked too: each slicer's stream is PRBS7 even when the odd slicer samples a
  // UI away from where it should, and only the interleaved stream shows that.
  logic       bad_word, locked_word;
  logic [7:0] errors_word;
  prbs7_chk #(.WIDTH(16), .COUNT(8)) u_chk_word (
    .clk, .rst_n, .word(rx_word), .count, .clear(count_clear),
    .bad(bad_word), .locked(locked_word), .errors(errors_word)
  );


  assign locked = locked_even & locked_odd & locked_word;
  assign errors = {errors_odd, errors_even};
  assign clean  = (errors_odd == '0) && (errors_even == '0) && (errors_word == '0);
  assign misplaced = !paired;

  // WINDOW MEASURES
  logic signed [11:0] acc;
  logic signed [11:0] term;
  logic               err_even, err_odd;      // any error in the window
  logic               err_word;
  logic               edge_after;             // rc edge lies after the echo top
  logic [4:0]         ones, ones_even, ones_odd, misses;
  logic signed [5:0]  edge_sum;

  logic [15:0] earlier, later, turns;

  // The echo measures take the even slicer alone: the odd slicer's clock is trimmed only later, and
  // until then it can sample most of a UI away (a 50 ps skew at tt).
  localparam logic [15:0] EVEN = 16'h5555;
  assign earlier = edge_after ? ref_bits[15:0] : {ref_bits[14:0], ref_last};
  assign later   = edge_after ? ref_bits[16:1] : ref_bits[15:0];
  assign turns   = earlier ^ later;

  // A word's decisions and their comparisons with the reference are registered before they are counted.
  logic [15:0] word_s, miss_s, agree_s, disagree_s;
  logic        bad_even_s, bad_odd_s, bad_word_s, acc_clr_s, acc_en_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_s      <= '0;
      miss_s      <= '0;
      agree_s     <= '0;
      disagree_s  <= '0;
      bad_even_s  <= 1'b0;
      bad_odd_s   <= 1'b0;
      bad_word_s  <= 1'b0;
      acc_clr_s   <= 1'b0;
      acc_en_s    <= 1'b0;
    end else begin
      word_s      <= rx_word;
      miss_s      <= (rx_word ^ ref_bits[15:0]) & EVEN;
      agree_s     <= turns & EVEN & ~(rx_word ^ later);
      disagree_s  <= turns & EVEN & (rx_word ^ later);
      bad_even_s  <= bad_even;
      bad_odd_s   <= bad_odd;
      bad_word_s  <= bad_word;
      acc_clr_s   <= acc_clr;
      acc_en_s    <= acc_en;
    end

  assign ones      = 5'($countones(word_s));
  assign ones_even = 5'($countones(word_s & EVEN));
  assign ones_odd  = 5'($countones(word_s & ~EVEN));
  assign misses    = 5'($countones(miss_s));
  assign edge_sum  = 6'($countones(agree_s)) - 6'($countones(disagree_s));

  always_comb begin
    case (meas)
      M_BAL:   term = 12'(signed'({6'b0, ones, 1'b0})) - 12'sd16;
      M_BALE:  term = 12'(signed'({6'b0, ones_even, 1'b0})) - 12'sd8;
      M_BALO:  term = 12'(signed'({6'b0, ones_odd, 1'b0})) - 12'sd8;
      M_TOP:   term = 12'sd8 - 12'(signed'({6'b0, misses, 1'b0}));
      M_EDGE:  term = 12'(edge_sum);
      M_ERR:   term = (bad_even_s | bad_odd_s) ? 12'sd1 : 12'sd0;
      default: term = 12'sd0;
    endcase
  end

  // ENGINE AND SCAN STATE
  logic signed [7:0] v0, lo, hi, upper_edge, saved, frozen;
  logic              s_lo, zero_lo;
  logic              signed_measure;       // a signed sum, where zero says nothing
  logic signed [9:0] dither_sum;
  logic [1:0]        load_mode;
  logic              vskip;
  logic signed [1:0] slip;

  // PHASE SCANS, ONE TRACKER A SLICER
  logic       scan_local;
  logic [5:0] scan_half, scan_base;
  logic [6:0] scan_target;
  logic       open_even, open_odd;
  logic [6:0] eye_even, eye_odd, cross_even, cross_odd, ui_half, ui_odd;
  logic       eye_found_even, eye_found_odd, eye_whole_even, eye_whole_odd;
  logic       cross_found_even, cross_found_odd, ui_valid, ui_found_odd, closing_even, closing_odd;

  assign open_even = !err_even;
  assign open_odd  = !err_odd;

  // Named rather than written in the port lists: Icarus 13 compares against a package constant wrongly
  // there, and the reset test runs this block in Icarus.
  logic scan_clear, scan_full, scan_take, scan_finish;
  assign scan_clear  = (op == OP_SCANCLR);
  assign scan_full   = (arg[5:0] == 6'd0);
  assign scan_take   = (op == OP_SCANTAKE);
  assign scan_finish = (op == OP_SCANEND);

  scan_track u_track_even (
    .clk, .rst_n, .clear(scan_clear), .full(scan_full), .take(scan_take),
    .finish(scan_finish), .code(ph_q), .open(open_even), .target(scan_target),
    .eye(eye_even), .eye_found(eye_found_even), .eye_whole(eye_whole_even),
    .crossing(cross_even), .crossing_found(cross_found_even), .ui(ui_half), .ui_found(ui_valid),
    .eye_closing(closing_even)
  );
  scan_track u_track_odd (
    .clk, .rst_n, .clear(scan_clear), .full(scan_full), .take(scan_take),
    .finish(scan_finish), .code(ph_q), .open(open_odd), .target(scan_target),
    .eye(eye_odd), .eye_found(eye_found_odd), .eye_whole(eye_whole_odd),
    .crossing(cross_odd), .crossing_found(cross_found_odd), .ui(ui_odd), .ui_found(ui_found_odd),
    .eye_closing(closing_odd)
  );

  logic unused_track;
  assign unused_track = ^{ui_odd, ui_found_odd};

  // An eye cut off by the end of the scan is placed half a UI from its crossing when the UI is known.
  function automatic logic [6:0] eye_centre(input logic [6:0] eye, input logic whole, input logic [6:0] crossing,
                                            input logic crossing_found, input logic [6:0] ui, input logic ui_found,
                                            input logic [6:0] target);
    logic [6:0] half;
    half = ui >> 1;
    if (whole || !crossing_found || !ui_found) return eye;
    if (target >= crossing || crossing < half)    return crossing + half;
    return crossing - half;
  endfunction

  // The centre terms are a pipeline of registers that follows the trackers. The sequencer reads them
  // CENTRE_LAG cycles after a scan ends, when the last stage has settled, so that no path from the
  // trackers to the codes has to fit one cycle.
  logic [6:0]        centre_even, centre_odd;   // half codes
  logic              found_even, found_odd, crossings;
  logic signed [7:0] cross_skew;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      centre_even <= '0;
      centre_odd  <= '0;
      found_even  <= 1'b0;
      found_odd   <= 1'b0;
      crossings   <= 1'b0;
      cross_skew  <= '0;
    end else begin
      centre_even <= eye_centre(eye_even, eye_whole_even, cross_even, cross_found_even, ui_half, ui_valid, scan_target);
      centre_odd  <= eye_centre(eye_odd, eye_whole_odd, cross_odd, cross_found_odd, ui_half, ui_valid, scan_target);
      found_even  <= eye_found_even || (cross_found_even && ui_valid);
      found_odd   <= eye_found_odd || (cross_found_odd && ui_valid);
      crossings   <= cross_found_even && cross_found_odd;
      cross_skew  <= $signed({1'b0, cross_odd}) - $signed({1'b0, cross_even});
    end

  // even/odd skew from the crossings where both are seen, else from the eye centres
  logic signed [7:0] skew, eye_skew;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      skew     <= '0;
      eye_skew <= '0;
    end else begin
      skew     <= crossings ? cross_skew : $signed({1'b0, centre_odd}) - $signed({1'b0, centre_even});
      eye_skew <= $signed({1'b0, centre_odd}) - $signed({1'b0, centre_even});
    end

  // Once ckofs is trimmed the two crossings lie a few codes apart. The crossing nearest the target is
  // chosen for each slicer alone, so a scan cut off by the end of the ph range can hand one slicer's
  // crossing before the eye and the other's after it (found in the drift case: the even one at code 0,
  // the odd one at 37, which moved the centre 18 codes). Two crossings more than SAME_CROSSING apart are
  // two crossings, and the eye centres give the skew instead; eyes as far apart give none.
  localparam logic signed [7:0] SAME_CROSSING = 8'sd32;  // half codes: 16 codes, a third of a UI at tt
  logic signed [7:0] track_skew;
  logic              same_crossing, track_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      same_crossing <= 1'b0;
      track_ok      <= 1'b0;
      track_skew    <= '0;
    end else begin
      same_crossing <= crossings && skew <= SAME_CROSSING && skew >= -SAME_CROSSING;
      track_ok      <= (crossings && skew <= SAME_CROSSING && skew >= -SAME_CROSSING)
                       || (found_even && found_odd && eye_skew <= SAME_CROSSING && eye_skew >= -SAME_CROSSING);
      track_skew    <= (crossings && skew <= SAME_CROSSING && skew >= -SAME_CROSSING) ? skew : eye_skew;
    end

  // A window that sums to exactly zero says nothing (decisions held by an offset): arg bit 0 of the
  // take operations puts it on the side of the low end, so that two searches find both edges of that
  // dead zone and the code is frozen at its middle.
  assign signed_measure = (meas != M_ERR) && (meas != M_SKEW);

  // ckofs moves from 0 by 16, 8, 4, 2, 1 codes, so that no step moves the skew by half a UI
  logic signed [7:0] ck_step;
  assign ck_step = $signed({2'b00, 6'd16 >> arg[2:0]});

  // The crossing scan reaches 32 codes either side of the even crossing, more than half a UI, but one end
  // of the ph range cuts it short. An odd crossing that it misses lies past that end, and one found more
  // than 28 codes away (beyond half a UI at every corner) is the image of one past that end, a UI nearer.
  // Either is read as 32 codes from the even crossing towards that end, not from cut-off eyes.
  logic              ck_past;
  logic signed [7:0] ck_skew;
  logic [7:0]        ck_size;          // half codes
  logic              ck_move;
  assign ck_past = cross_found_even && (!cross_found_odd || cross_skew > 8'sd56 || cross_skew < -8'sd56);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ck_skew <= '0;
      ck_size <= '0;
    end else begin
      ck_skew <= !ck_past ? skew : ((cross_found_odd ? cross_skew[7] : cross_even[6]) ? 8'sd64 : -8'sd64);
      ck_size <= ck_skew[7] ? 8'(-ck_skew) : 8'(ck_skew);
    end

  // A step is taken only when the skew is at least three quarters of what it moves (about one ph code a
  // ckofs code at every corner). A lane with little skew then stays near 0 and its odd crossing within
  // the scan, where a full first step of 16 would throw it past the end of the ph range.
  assign ck_move = {ck_size, 1'b0} >= 9'(ck_step) + {ck_step, 1'b0};

  logic signed [7:0] step_toward_down, step_toward_up;
  assign step_toward_down = (kval - ck_step < -8'sd63) ? -8'sd63 : kval - ck_step;
  assign step_toward_up   = (kval + ck_step > 8'sd63) ? 8'sd63 : kval + ck_step;

  logic signed [7:0] skew0;     // skew at ckofs 0
  logic ck_fix;                 // this lane's ckofs is searched again a UI further

  logic observation;
  always_comb
    case (meas)
      M_ERR:   observation = (acc != 12'sd0);
      M_SKEW:  observation = skew[7];
      default: observation = (acc == 12'sd0 && (op == OP_TAKEHI || op == OP_TAKEMID)) ? (arg[0] ? s_lo : !s_lo) : acc[11];
    endcase

  logic [6:0] lag, best_lag;
  logic [10:0] best_score;

  logic        top_seen, top_in, low_before_v, edge_v;
  logic [5:0]  top_start, top_end, low_before, edge_code, top_ph, edge_ph;
  logic [11:0] top_max;


  logic              top_new, top_near, top_low;
  logic [11:0]       tolerance;             // a sixteenth of a full window's score, set by OP_TOPCLR
  logic [12:0]       top_above;
  logic [11:0]       top_below;

  // CANDIDATE CODES
  logic signed [7:0] mid, step_up, step_down, toward_hi, toward_lo, vcentre, mean, zone_lo, zone_mean;
  logic signed [9:0] dither_up, dither_down;
  logic              wide;                  // hi and lo more than a code apart

  // Middle of a dead zone from the last low code of one search (saved) to the last low-side code of
  // the other: a half code rounds towards the middle of the range, away from an end code.
  function automatic logic signed [7:0] zone_centre(input logic signed [8:0] twice, input logic signed [7:0] low,
                                                    input logic signed [7:0] high);
    return (twice[0] && twice < 9'(low) + 9'(high)) ? 8'((twice + 9'sd1) >>> 1) : 8'(twice >>> 1);
  endfunction

  logic signed [8:0] twice_lo, twice_mean;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mid       <= '0;
      step_up   <= '0;
      step_down <= '0;
      toward_hi <= '0;
      toward_lo <= '0;
      vcentre   <= '0;
      mean      <= '0;
      zone_lo   <= '0;
      zone_mean   <= '0;
      twice_lo    <= '0;
      twice_mean  <= '0;
      dither_up   <= '0;
      dither_down <= '0;
      wide        <= 1'b0;
    end else begin
      mid       <= 8'((9'(lo) + 9'(hi)) >>> 1);
      step_up   <= (kval < kmax) ? kval + 8'sd1 : kval;
      step_down <= (kval > kmin) ? kval - 8'sd1 : kval;
      toward_hi <= 8'((9'(kval) + 9'(hi)) >>> 1);
      toward_lo <= 8'((9'(lo) + 9'(kval)) >>> 1);
      vcentre   <= 8'((9'(upper_edge) + 9'(hi) + 9'sd1) >>> 1);
      mean      <= 8'((dither_sum + 10'sd2) >>> 2);
      twice_lo    <= 9'(saved) + 9'(lo) + 9'sd1;
      twice_mean  <= 9'(saved) + 9'(mean) + 9'sd1;
      zone_lo     <= zone_centre(twice_lo, kmin, kmax);
      zone_mean   <= zone_centre(twice_mean, kmin, kmax);
      dither_up   <= dither_sum + 10'(step_up);
      dither_down <= dither_sum + 10'(step_down);
      wide        <= hi - lo > 8'sd1;
    end

  assign frozen = arg[3] ? lo : mean;

  logic [11:0] acc_abs;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      top_above <= '0;
      top_below <= '0;
    end else begin
      top_above <= 13'(top_max) + 13'(tolerance);
      top_below <= (top_max > tolerance) ? top_max - tolerance : 12'd0;
    end

  assign top_new  = !top_seen || 13'(acc_abs) > top_above;
  assign top_near = acc_abs >= top_below;
  assign top_low  = acc_abs <= (top_max >> 1);

  // SCAN CODE
  logic [5:0] scan_code;
  logic signed [8:0] local_code;

  assign local_code = 9'($signed({3'b000, scan_base})) + 9'($signed({2'b00, arg[6:0]}))
                    - 9'($signed({3'b000, scan_half}));
  always_comb
    if (!scan_local)        scan_code = arg[5:0];
    else if (local_code < 0) scan_code = 6'd0;
    else if (local_code > 63) scan_code = 6'd63;
    else                     scan_code = local_code[5:0];


  // CENTRE, WITH A WRAP BY ONE UI NEAR EITHER END
  // The even slicer's eye sets the centre and the crossings' skew moves it halfway to the odd one's:
  // the two slicers' eye nearest a target need not be the same eye.
  logic signed [9:0] centre_sum;
  logic [5:0]        centre_code, ui_codes;
  logic [6:0]        wrapped_up;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      centre_sum  <= '0;
      centre_code <= '0;
      ui_codes    <= '0;
      wrapped_up  <= '0;
    end else begin
      centre_sum  <= $signed({2'b00, centre_even, 1'b0}) + (same_crossing ? 10'(skew) : 10'sd0) + 10'sd2;
      centre_code <= (centre_sum < 0) ? 6'd0 : ((centre_sum > 10'sd255) ? 6'd63 : 6'(centre_sum >>> 2));
      ui_codes    <= 6'((8'(ui_half) + 8'd1) >> 1);
      wrapped_up  <= 7'(centre_code) + 7'(ui_codes);
    end

  // USER WORD ALIGNMENT
  logic [1:0]  rx_prev;      // last two bits of the previous word
  logic [17:0] rx_window;
  assign rx_window = {rx_word, rx_prev};
  always_comb
    case (slip)
      -2'sd1:  user_word = rx_window[0 +: 16];
      2'sd1:   user_word = rx_window[2 +: 16];
      default: user_word = rx_window[1 +: 16];
    endcase

  // NEXT CODE OF THE SELECTED KNOB
  // An operation's code is registered and written in the next cycle, with the end checks on it.
  logic              set_en, set_en_q;
  logic signed [7:0] set_val, set_val_q;
  logic [2:0]        set_knob_q;
  logic [5:0]        set_mag;
  logic              set_neg;
  logic              check_ends_q, check_ck_q;    // a freeze at an end code, a first ckofs search too far

  assign set_mag = magnitude(set_val_q);
  assign set_neg = (set_val_q < 0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      set_en_q     <= 1'b0;
      set_val_q    <= '0;
      set_knob_q   <= K_PH;
      check_ends_q <= 1'b0;
      check_ck_q   <= 1'b0;
    end else begin
      set_en_q     <= set_en;
      set_val_q    <= set_val;
      set_knob_q   <= knob;
      check_ends_q <= (op == OP_FREEZE) && !arg[1];
      check_ck_q   <= (op == OP_CKSTEP) && arg[2:0] == 3'd4 && !arg[3];
    end

  // A scan sets ph directly, in the cycle of its operation.
  logic       scan_write;
  logic [5:0] scan_ph;
  assign scan_write = (op == OP_SCANSET) || (op == OP_SCANEND && scan_local);
  assign scan_ph    = (op == OP_SCANSET) ? scan_code : scan_base;

  // PH CENTRE WITH A WRAP BY ONE UI NEAR EITHER END
  logic       wrap_up, wrap_down;
  logic [5:0] wrapped_down;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wrap_up      <= 1'b0;
      wrap_down    <= 1'b0;
      wrapped_down <= '0;
    end else begin
      wrap_up      <= ui_valid && centre_code < 6'd4 && wrapped_up <= 7'd63 && slip != -2'sd1;
      wrap_down    <= ui_valid && centre_code > 6'd59 && centre_code >= ui_codes && slip != 2'sd1;
      wrapped_down <= centre_code - ui_codes;
    end

  always_comb begin
    set_en  = 1'b1;
    set_val = kval;
    case (op)
      OP_PRESET:  set_val = $signed(arg[7:0]);
      OP_LOAD:    set_val = (arg[1:0] == 2'd2) ? kmin : ((arg[1:0] == 2'd1) ? kval : kmin);
      OP_TAKELO:  set_val = hi;
      OP_TAKEHI:  set_val = mid;
      OP_TAKEMID: set_val = (observation == s_lo) ? toward_hi : toward_lo;
      OP_DITHER:  set_val = (observation == s_lo) ? step_up : step_down;
      OP_FREEZE:  set_val = arg[2] ? (arg[3] ? zone_lo : zone_mean) : frozen;
      OP_VSAVE:   set_val = v0;
      OP_VCENTRE: set_val = vskip ? v0 : vcentre;
      OP_PHTOP:   set_val = $signed({2'b00, top_ph});
      OP_PHEDGE:  set_val = $signed({2'b00, edge_ph});
      OP_PHCENTRE:
        if (arg[0] && wrap_up)        set_val = $signed({1'b0, wrapped_up});
        else if (arg[0] && wrap_down) set_val = $signed({2'b00, wrapped_down});
        else                          set_val = $signed({2'b00, centre_code});
      // towards equal crossings: down when the skew is positive and rises with the code; in a second
      // search (arg bit 3) only the lanes whose odd slicer sat a UI away move
      OP_CKSTEP:
        if ((!arg[3] || ck_fix) && ck_move) set_val = ((ck_skew > 0) == ck_pol) ? step_toward_down : step_toward_up;
      OP_CKJUMP:  if (!paired) set_val = ((skew0 > 0) == ck_pol) ? kval + 8'sd32 : kval - 8'sd32;
      OP_CKTRACK: begin
        if (track_ok && track_skew > 8'sd1)       set_val = ck_pol ? step_down : step_up;
        else if (track_ok && track_skew < -8'sd1) set_val = ck_pol ? step_up : step_down;
      end
      default:    set_en = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rc_q      <= 3'd4;
      eg_q      <= 5'd16;
      ofs_q     <= '0;
      trime_q   <= '0;
      trimo_q   <= '0;
      ph_q      <= 6'd32;
      ckofs_q   <= '0;
    end else if (set_en_q) begin
      case (set_knob_q)
        K_OFS:   ofs_q   <= {set_neg, set_mag};
        K_TRIME: trime_q <= {set_neg, set_mag[3:0]};
        K_TRIMO: trimo_q <= {set_neg, set_mag[3:0]};
        K_EG:    eg_q    <= set_val_q[4:0];
        K_RC:    rc_q    <= set_val_q[2:0];
        K_CKOFS: ckofs_q <= {set_neg, set_mag};
        default: ph_q    <= set_val_q[5:0];
      endcase
    end else if (scan_write) ph_q <= scan_ph;
    else if (wr_en) begin
      case (wr_field)
        3'd0:    rc_q    <= wr_data[2:0];
        3'd1:    eg_q    <= wr_data[4:0];
        3'd2:    ofs_q   <= wr_data[6:0];
        3'd3:    trime_q <= wr_data[4:0];
        3'd4:    trimo_q <= wr_data[4:0];
        3'd5:    ph_q    <= wr_data[5:0];
        3'd6:    ckofs_q <= wr_data[6:0];
        default: ;
      endcase
    end

  // ACCUMULATOR
  // The window's term and error flags are registered again before they are summed, so acc, its flags
  // and acc_abs settle WINDOW_LAG cycles after the window's last word.
  logic signed [11:0] term_q;
  logic               bad_even_q, bad_odd_q, bad_word_q, acc_clr_q, acc_en_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      term_q     <= '0;
      bad_even_q <= 1'b0;
      bad_odd_q  <= 1'b0;
      bad_word_q <= 1'b0;
      acc_clr_q  <= 1'b0;
      acc_en_q   <= 1'b0;
    end else begin
      term_q     <= term;
      bad_even_q <= bad_even_s;
      bad_odd_q  <= bad_odd_s;
      bad_word_q <= bad_word_s;
      acc_clr_q  <= acc_clr_s;
      acc_en_q   <= acc_en_s;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc      <= '0;
      err_even <= 1'b0;
      err_odd  <= 1'b0;
      err_word <= 1'b0;
    end else if (acc_clr_q) begin
      acc      <= '0;
      err_even <= 1'b0;
      err_odd  <= 1'b0;
      err_word <= 1'b0;
    end else if (acc_en_q) begin
      acc      <= acc + term_q;
      err_even <= err_even | bad_even_q;
      err_odd  <= err_odd | bad_odd_q;
      err_word <= err_word | bad_word_q;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) acc_abs <= '0;
    else        acc_abs <= acc[11] ? 12'(-acc) : 12'(acc);

  // REFERENCE AND LAG
  assign ref_skip = (op == OP_LAGTAKE) || (op == OP_LAGSEEK && lag != best_lag);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_state  <= 7'h7f;
      ref_last   <= 1'b0;
      lag        <= '0;
      best_lag   <= '0;
      best_score <= '0;
    end else begin
      ref_last <= ref_bits[15];
      if (op == OP_LAGCLR) ref_state <= gen_next;
      else if (ref_skip)   ref_state <= ref_next15;
      else                 ref_state <= ref_next16;

      case (op)
        OP_LAGCLR: begin
          lag        <= '0;
          best_lag   <= '0;
          best_score <= '0;
        end
        OP_LAGTAKE: begin
          if (acc_abs > 12'(best_score)) begin
            best_score <= 11'(acc_abs);
            best_lag   <= lag;
          end
          lag <= (lag == 7'd126) ? 7'd0 : lag + 7'd1;
        end
        OP_LAGSEEK:
          if (lag != best_lag) lag <= (lag == 7'd126) ? 7'd0 : lag + 7'd1;
        default: ;
      endcase
    end

  // ENGINE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      v0         <= '0;
      lo         <= '0;
      hi         <= '0;
      upper_edge <= '0;
      saved      <= '0;
      skew0      <= '0;
      ck_fix     <= 1'b0;
      s_lo       <= 1'b0;
      zero_lo    <= 1'b0;
      dither_sum <= '0;
      load_mode  <= '0;
      vskip      <= 1'b0;
      fail       <= 1'b0;
      slip       <= '0;
    end else begin
      case (op)
        OP_CLRFAIL: fail <= 1'b0;
        OP_SLIPCLR: slip <= '0;
        OP_LOAD: begin
          load_mode  <= arg[1:0];
          v0         <= kval;
          lo         <= (arg[1:0] == 2'd1) ? kval : kmin;
          hi         <= (arg[1:0] == 2'd2) ? kval : kmax;
          dither_sum <= '0;
          vskip      <= 1'b0;
        end
        OP_TAKELO: begin
          s_lo    <= observation;
          zero_lo <= (acc == 12'sd0);
        end
        OP_TAKEHI:
          if (load_mode == 2'd0 && signed_measure) begin
            // a zero window at one end puts that end in the dead zone; at both ends, or one sign at
            // both, there is nothing to find in range
            if (zero_lo && acc == 12'sd0) fail <= 1'b1;
            else if (zero_lo) s_lo <= !acc[11];
            else if (acc != 12'sd0 && acc[11] == s_lo) fail <= 1'b1;
          end else if (observation == s_lo) begin
            // both ends alike: no crossing in range, or a vertical edge beyond the end
            if (load_mode == 2'd0) fail <= 1'b1;
            else if (load_mode == 2'd1) begin
              if (s_lo) vskip <= 1'b1;
              lo <= hi;
            end else begin
              if (observation) vskip <= 1'b1;
              hi <= lo;
            end
          end else if (load_mode == 2'd2 && observation) vskip <= 1'b1;
          else if (load_mode == 2'd1 && s_lo) vskip <= 1'b1;
        OP_TAKEMID:
          if (wide) begin
            if (observation == s_lo) lo <= kval;
            else                     hi <= kval;
          end
        OP_DITHER:
          if (arg[0]) dither_sum <= (observation == s_lo) ? dither_up : dither_down;
        OP_CKSTEP:
          if (arg[2:0] == 3'd0 && !arg[3]) skew0 <= ck_skew;
        OP_CKJUMP: ck_fix <= !paired;
        OP_FREEZE:
          if (arg[1]) saved <= frozen;
        OP_VSAVE:   upper_edge <= lo;
        OP_LAGCHECK: if (best_score < 11'(arg)) fail <= 1'b1;
        OP_TOPEND:   if (!top_seen) fail <= 1'b1;
        OP_EDGEEND:  if (!(edge_v || low_before_v)) fail <= 1'b1;
        OP_SCANEND:  if (!(found_even || closing_even) || !(found_odd || closing_odd)) fail <= 1'b1;
        OP_PHCENTRE:
          if (arg[0] && wrap_up && ui_codes != 6'd0)        slip <= slip - 2'sd1;
          else if (arg[0] && wrap_down && ui_codes != 6'd0) slip <= slip + 2'sd1;
        default: ;
      endcase
      // the first of two searches may stop at an end of a dead zone that reaches the range's end
      if (check_ends_q && (set_val_q == kmin || set_val_q == kmax)) fail <= 1'b1;
      if (check_ck_q && (set_val_q > 8'sd30 || set_val_q < -8'sd30)) fail <= 1'b1;
    end

  // ECHO TOP AND EDGE
  // The top is the run of codes within a tolerance of the largest score; the edge is the code nearest
  // the top, after it if it can, where the score has fallen to half the largest.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      top_seen     <= 1'b0;
      top_in       <= 1'b0;
      top_max      <= '0;
      tolerance    <= '0;
      low_before_v <= 1'b0;
      edge_v       <= 1'b0;
      top_start    <= '0;
      top_end      <= '0;
      low_before   <= '0;
      edge_code    <= '0;
      top_ph       <= 6'd32;
      edge_ph      <= 6'd32;
      edge_after   <= 1'b1;
    end else
      case (op)
        OP_TOPCLR: begin
          top_seen  <= 1'b0;
          top_in    <= 1'b0;
          top_max   <= '0;
          tolerance <= 12'(arg) >> 4;
        end
        OP_TOPTAKE:
          if (top_new) begin
            top_seen  <= 1'b1;
            top_in    <= 1'b1;
            top_max   <= acc_abs;
            top_start <= ph_q;
            top_end   <= ph_q;
          end else if (top_near) begin
            if (top_in) top_end <= ph_q;
            if (acc_abs > top_max) top_max <= acc_abs;
          end else top_in <= 1'b0;
        OP_TOPEND: begin
          top_ph       <= 6'((7'(top_start) + 7'(top_end)) >> 1);
          low_before_v <= 1'b0;
          edge_v       <= 1'b0;
        end
        OP_EDGETAKE:
          if (top_low) begin
            if (ph_q < top_ph) begin
              low_before_v <= 1'b1;
              low_before   <= ph_q;
            end else if (ph_q > top_ph && !edge_v) begin
              edge_v    <= 1'b1;
              edge_code <= ph_q;
            end
          end
        OP_EDGEEND: begin
          edge_after <= edge_v;
          edge_ph    <= edge_v ? edge_code : low_before;
        end
        default: ;
      endcase

  // SCAN PLACE
  // A local scan is centred on the code, or on the even slicer's crossing of the last scan (arg bit 6).
  logic [5:0] crossing_code;
  assign crossing_code = cross_found_even ? cross_even[6:1] : (eye_found_even ? eye_even[6:1] : ph_q);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      scan_local  <= 1'b0;
      scan_half   <= '0;
      scan_base   <= '0;
      scan_target <= 7'd64;
      rx_prev     <= '0;
      paired      <= 1'b0;
    end else begin
      rx_prev <= rx_word[15:14];
      if (op == OP_SCANTAKE && !err_word) paired <= 1'b1;
      if (op == OP_SCANCLR) begin
        paired      <= 1'b0;
        scan_local  <= (arg[5:0] != 6'd0);
        scan_half   <= arg[5:0];
        scan_base   <= arg[6] ? crossing_code : ph_q;
        scan_target <= (arg[5:0] == 6'd0) ? 7'd64 : {arg[6] ? crossing_code : ph_q, 1'b0};
      end
    end

endmodule
