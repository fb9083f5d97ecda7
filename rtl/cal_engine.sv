// Calibration engine shared by the lanes: bisection, dither, centring and clock-offset steps, one lane a cycle.
module cal_engine
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,      // synchronous
  input  logic        ck_pol,     // the odd crossing moves up in ph with the ckofs code

  // the sequencer's broadcast, as lane 0 takes it a cycle later
  input  logic [5:0]  op_in,
  input  logic [2:0]  knob_in,
  input  logic [2:0]  meas_in,
  input  logic [9:0]  arg_in,

  // every lane's counters, trackers and codes
  input  logic [LANES-1:0][11:0] acc,
  input  logic [LANES-1:0][6:0] kcode,
  input  logic [LANES-1:0][6:0] eye_even,
  input  logic [LANES-1:0] eye_found_even,
  input  logic [LANES-1:0] eye_whole_even,
  input  logic [LANES-1:0][6:0] cross_even,
  input  logic [LANES-1:0] cross_found_even,
  input  logic [LANES-1:0][6:0] eye_odd,
  input  logic [LANES-1:0] eye_found_odd,
  input  logic [LANES-1:0] eye_whole_odd,
  input  logic [LANES-1:0][6:0] cross_odd,
  input  logic [LANES-1:0] cross_found_odd,
  input  logic [LANES-1:0][6:0] ui_half,
  input  logic [LANES-1:0] ui_valid,
  input  logic [LANES-1:0][6:0] scan_target,
  input  logic [LANES-1:0] paired,
  input  logic [LANES-1:0][1:0] slip,

  // write to one lane
  output logic [LANES-1:0] wr,
  output logic [LANES-1:0] fail,
  output logic [LANES-1:0] slip_wr,
  output logic [2:0]  wr_knob,
  output logic [6:0]  wr_code,
  output logic [1:0]  wr_slip
);

  // SEARCH STATE OF A LANE
  typedef struct packed {
    logic signed [7:0] v0;          // code before the search, put back by OP_VSAVE and OP_RESTORE
    logic signed [7:0] lo;
    logic signed [7:0] hi;
    logic signed [7:0] upper_edge;
    logic signed [7:0] saved;
    logic signed [7:0] skew0;       // even/odd skew at ckofs 0
    logic signed [9:0] dither_sum;
    logic [1:0]        load_mode;
    logic              s_lo;
    logic              zero_lo;
    logic              vskip;
    logic              ck_fix;      // ckofs searched again a UI further
  } search_t;

  search_t search [LANES];

  // CONVERSIONS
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

  // Middle of a dead zone from the last low code of one search (saved) to the last low-side code of
  // the other: a half code rounds towards the middle of the range, away from an end code.
  function automatic logic signed [7:0] zone_centre(input logic signed [8:0] twice, input logic signed [7:0] low,
                                                    input logic signed [7:0] high);
    return (twice[0] && twice < 9'(low) + 9'(high)) ? 8'((twice + 9'sd1) >>> 1) : 8'(twice >>> 1);
  endfunction

  // PASS OVER THE LANES
  // An operation reaches lane l l + 1 cycles after the sequencer issues it, and the pass visits lane l
  // in that cycle, so each lane's counters are read in the lane's own time.
  logic [5:0] pass_op;
  logic [2:0] pass_knob, pass_meas;
  logic [9:0] pass_arg;
  logic [3:0] pass_lane;
  logic       pass_on;

  always_ff @(posedge clk)
    if (!rst_n) begin
      pass_on   <= 1'b0;
      pass_lane <= '0;
      pass_op   <= OP_NOP;
      pass_knob <= K_PH;
      pass_meas <= M_BAL;
      pass_arg  <= '0;
    end else if (engine_op(op_in)) begin
      pass_on   <= 1'b1;
      pass_lane <= '0;
      pass_op   <= op_in;
      pass_knob <= knob_in;
      pass_meas <= meas_in;
      pass_arg  <= arg_in;
    end else if (pass_on) begin
      pass_lane <= pass_lane + 4'd1;
      if (pass_lane == 4'(LANES - 1)) pass_on <= 1'b0;
    end

  // STAGE 1: THE VISITED LANE
  typedef struct packed {
    logic              on;
    logic [3:0]        lane;
    logic [5:0]        op;
    logic [2:0]        knob;
    logic [2:0]        meas;
    logic [9:0]        arg;
    logic [6:0]        kcode;
    logic signed [11:0] acc;
    logic [6:0]        eye_even, cross_even, eye_odd, cross_odd, ui_half, target;
    logic              eye_found_even, eye_whole_even, cross_found_even;
    logic              eye_found_odd, eye_whole_odd, cross_found_odd, ui_valid;
    logic              paired;
    logic [1:0]        slip;
    search_t           search;
  } visit_t;

  visit_t s1;

  always_ff @(posedge clk) begin
    s1.on               <= rst_n && pass_on;
    s1.lane             <= pass_lane;
    s1.op               <= pass_op;
    s1.knob             <= pass_knob;
    s1.meas             <= pass_meas;
    s1.arg              <= pass_arg;
    s1.kcode            <= kcode[pass_lane];
    s1.acc              <= acc[pass_lane];
    s1.eye_even         <= eye_even[pass_lane];
    s1.eye_found_even   <= eye_found_even[pass_lane];
    s1.eye_whole_even   <= eye_whole_even[pass_lane];
    s1.cross_even       <= cross_even[pass_lane];
    s1.cross_found_even <= cross_found_even[pass_lane];
    s1.eye_odd          <= eye_odd[pass_lane];
    s1.eye_found_odd    <= eye_found_odd[pass_lane];
    s1.eye_whole_odd    <= eye_whole_odd[pass_lane];
    s1.cross_odd        <= cross_odd[pass_lane];
    s1.cross_found_odd  <= cross_found_odd[pass_lane];
    s1.ui_half          <= ui_half[pass_lane];
    s1.ui_valid         <= ui_valid[pass_lane];
    s1.target           <= scan_target[pass_lane];
    s1.paired           <= paired[pass_lane];
    s1.slip             <= slip[pass_lane];
    s1.search           <= search[pass_lane];
  end

  // STAGE 2: KNOB VALUE AND RANGE, EYE CENTRES
  visit_t            s2;
  logic signed [7:0] kval2, kmin2, kmax2, cross_skew2;
  logic [6:0]        centre_even2, centre_odd2;
  logic              crossings2;

  always_ff @(posedge clk) begin
    s2 <= s1;
    s2.on <= rst_n && s1.on;
    case (s1.knob)
      K_OFS:   begin kval2 <= from_sm7(s1.kcode);                 kmin2 <= -8'sd63; kmax2 <= 8'sd63; end
      K_TRIME: begin kval2 <= from_sm5(s1.kcode[4:0]);            kmin2 <= -8'sd15; kmax2 <= 8'sd15; end
      K_TRIMO: begin kval2 <= from_sm5(s1.kcode[4:0]);            kmin2 <= -8'sd15; kmax2 <= 8'sd15; end
      K_EG:    begin kval2 <= $signed({3'b000, s1.kcode[4:0]});   kmin2 <= 8'sd0;   kmax2 <= 8'sd31; end
      K_RC:    begin kval2 <= $signed({5'b00000, s1.kcode[2:0]}); kmin2 <= 8'sd0;   kmax2 <= 8'sd7;  end
      K_CKOFS: begin kval2 <= from_sm7(s1.kcode);                 kmin2 <= -8'sd63; kmax2 <= 8'sd63; end
      default: begin kval2 <= $signed({2'b00, s1.kcode[5:0]});    kmin2 <= 8'sd0;   kmax2 <= 8'sd63; end
    endcase
    centre_even2 <= eye_centre(s1.eye_even, s1.eye_whole_even, s1.cross_even, s1.cross_found_even,
                               s1.ui_half, s1.ui_valid, s1.target);
    centre_odd2  <= eye_centre(s1.eye_odd, s1.eye_whole_odd, s1.cross_odd, s1.cross_found_odd,
                               s1.ui_half, s1.ui_valid, s1.target);
    crossings2   <= s1.cross_found_even && s1.cross_found_odd;
    cross_skew2  <= $signed({1'b0, s1.cross_odd}) - $signed({1'b0, s1.cross_even});
  end

  // STAGE 3: CANDIDATE CODES, SKEW
  // The crossing scan reaches 32 codes either side of the even crossing, more than half a UI, but one end
  // of the ph range cuts it short. An odd crossing that it misses lies past that end, and one found more
  // than 28 codes away (beyond half a UI at every corner) is the image of one past that end, a UI nearer.
  // Either is read as 32 codes from the even crossing towards that end, not from cut-off eyes.
  visit_t            s3;
  logic signed [7:0] kval3, kmin3, kmax3, cross_skew3, mid3, step_up3, step_down3, toward_hi3, toward_lo3;
  logic signed [7:0] vcentre3, mean3, skew3, eye_skew3;
  logic signed [8:0] twice_lo3;
  logic [6:0]        centre_even3;
  logic              crossings3, ck_past3;

  always_ff @(posedge clk) begin
    s3           <= s2;
    s3.on        <= rst_n && s2.on;
    kval3        <= kval2;
    kmin3        <= kmin2;
    kmax3        <= kmax2;
    cross_skew3  <= cross_skew2;
    centre_even3 <= centre_even2;
    crossings3   <= crossings2;
    mid3         <= 8'((9'(s2.search.lo) + 9'(s2.search.hi)) >>> 1);
    step_up3     <= (kval2 < kmax2) ? kval2 + 8'sd1 : kval2;
    step_down3   <= (kval2 > kmin2) ? kval2 - 8'sd1 : kval2;
    toward_hi3   <= 8'((9'(kval2) + 9'(s2.search.hi)) >>> 1);
    toward_lo3   <= 8'((9'(s2.search.lo) + 9'(kval2)) >>> 1);
    vcentre3     <= 8'((9'(s2.search.upper_edge) + 9'(s2.search.hi) + 9'sd1) >>> 1);
    mean3        <= 8'((s2.search.dither_sum + 10'sd2) >>> 2);
    twice_lo3    <= 9'(s2.search.saved) + 9'(s2.search.lo) + 9'sd1;
    skew3        <= crossings2 ? cross_skew2 : $signed({1'b0, centre_odd2}) - $signed({1'b0, centre_even2});
    eye_skew3    <= $signed({1'b0, centre_odd2}) - $signed({1'b0, centre_even2});
    ck_past3     <= s2.cross_found_even && (!s2.cross_found_odd || cross_skew2 > 8'sd56 || cross_skew2 < -8'sd56);
  end

  // STAGE 4: DEAD-ZONE MIDDLE, DITHER SUMS, SKEW TO TRACK
  // Once ckofs is trimmed the two crossings lie a few codes apart. The crossing nearest the target is
  // chosen for each slicer alone, so a scan cut off by the end of the ph range can hand one slicer's
  // crossing before the eye and the other's after it. Two crossings more than SAME_CROSSING apart are
  // two crossings, and the eye centres give the skew instead; eyes as far apart give none.
  localparam logic signed [7:0] SAME_CROSSING = 8'sd32;  // half codes: 16 codes, a third of a UI at tt

  visit_t            s4;
  logic signed [7:0] kval4, kmin4, kmax4, mid4, step_up4, step_down4, toward_hi4, toward_lo4, vcentre4, mean4;
  logic signed [7:0] zone_lo4, skew4, track_skew4, ck_skew4;
  logic signed [8:0] twice_mean4;
  logic signed [9:0] dither_up4, dither_down4;
  logic [6:0]        centre_even4;
  logic              wide4, same_crossing4, track_ok4;
  logic              skew_near3, eye_near3, found_even3, found_odd3;

  assign skew_near3  = crossings3 && skew3 <= SAME_CROSSING && skew3 >= -SAME_CROSSING;
  assign found_even3 = s3.eye_found_even || (s3.cross_found_even && s3.ui_valid);
  assign found_odd3  = s3.eye_found_odd || (s3.cross_found_odd && s3.ui_valid);
  assign eye_near3   = found_even3 && found_odd3 && eye_skew3 <= SAME_CROSSING && eye_skew3 >= -SAME_CROSSING;

  always_ff @(posedge clk) begin
    s4             <= s3;
    s4.on          <= rst_n && s3.on;
    kval4          <= kval3;
    kmin4          <= kmin3;
    kmax4          <= kmax3;
    mid4           <= mid3;
    step_up4       <= step_up3;
    step_down4     <= step_down3;
    toward_hi4     <= toward_hi3;
    toward_lo4     <= toward_lo3;
    vcentre4       <= vcentre3;
    mean4          <= mean3;
    zone_lo4       <= zone_centre(twice_lo3, kmin3, kmax3);
    twice_mean4    <= 9'(s3.search.saved) + 9'(mean3) + 9'sd1;
    dither_up4     <= s3.search.dither_sum + 10'(step_up3);
    dither_down4   <= s3.search.dither_sum + 10'(step_down3);
    wide4          <= s3.search.hi - s3.search.lo > 8'sd1;
    skew4          <= skew3;
    centre_even4   <= centre_even3;
    same_crossing4 <= skew_near3;
    track_ok4      <= skew_near3 || eye_near3;
    track_skew4    <= skew_near3 ? skew3 : eye_skew3;
    ck_skew4       <= !ck_past3 ? skew3
                      : ((s3.cross_found_odd ? cross_skew3[7] : s3.cross_even[6]) ? 8'sd64 : -8'sd64);
  end

  // STAGE 5: CENTRE SUM, CLOCK-OFFSET STEP
  // The even slicer's eye sets the centre and the crossings' skew moves it halfway to the odd one's:
  // the two slicers' eye nearest a target need not be the same eye. ckofs moves from 0 by 8, 8, 8, 4, 2
  // and 1 codes: one code moves both clock edges, the skew by 2 to 2.9 ps, so that no step moves the skew
  // by half a UI nor the even crossing out of its scan.
  visit_t            s5;
  logic signed [7:0] kval5, kmin5, kmax5, mid5, step_up5, step_down5, toward_hi5, toward_lo5, vcentre5, mean5;
  logic signed [7:0] zone_lo5, zone_mean5, skew5, track_skew5, ck_skew5, ck_step5;
  logic signed [9:0] dither_up5, dither_down5, centre_sum5;
  logic [7:0]        ck_size5;         // half codes
  logic              wide5, track_ok5;

  always_ff @(posedge clk) begin
    s5           <= s4;
    s5.on        <= rst_n && s4.on;
    kval5        <= kval4;
    kmin5        <= kmin4;
    kmax5        <= kmax4;
    mid5         <= mid4;
    step_up5     <= step_up4;
    step_down5   <= step_down4;
    toward_hi5   <= toward_hi4;
    toward_lo5   <= toward_lo4;
    vcentre5     <= vcentre4;
    mean5        <= mean4;
    zone_lo5     <= zone_lo4;
    zone_mean5   <= zone_centre(twice_mean4, kmin4, kmax4);
    dither_up5   <= dither_up4;
    dither_down5 <= dither_down4;
    wide5        <= wide4;
    skew5        <= skew4;
    track_ok5    <= track_ok4;
    track_skew5  <= track_skew4;
    ck_skew5     <= ck_skew4;
    ck_size5     <= ck_skew4[7] ? 8'(-ck_skew4) : 8'(ck_skew4);
    ck_step5     <= $signed({2'b00, (s4.arg[2:0] < 3'd3) ? 6'd8 : 6'd8 >> (s4.arg[2:0] - 3'd2)});
    centre_sum5  <= $signed({2'b00, centre_even4, 1'b0}) + (same_crossing4 ? 10'(skew4) : 10'sd0) + 10'sd2;
  end

  // STAGE 6: CENTRE CODE AND ONE UI, CLOCK-OFFSET MOVE
  // A step is taken only when the skew is at least the step in ph codes, two thirds of what it moves at
  // about 1.5 ph codes a ckofs code. A lane with little skew then stays near 0 and its odd crossing
  // within the scan, where a full first step would throw it past the end of the ph range.
  visit_t            s6;
  logic signed [7:0] kval6, kmin6, kmax6, mid6, step_up6, step_down6, toward_hi6, toward_lo6, vcentre6, mean6;
  logic signed [7:0] zone_lo6, zone_mean6, skew6, track_skew6, ck_skew6, toward_down6, toward_up6;
  logic signed [9:0] dither_up6, dither_down6;
  logic [5:0]        centre_code6, ui_codes6;
  logic              wide6, track_ok6, ck_move6;

  always_ff @(posedge clk) begin
    s6           <= s5;
    s6.on        <= rst_n && s5.on;
    kval6        <= kval5;
    kmin6        <= kmin5;
    kmax6        <= kmax5;
    mid6         <= mid5;
    step_up6     <= step_up5;
    step_down6   <= step_down5;
    toward_hi6   <= toward_hi5;
    toward_lo6   <= toward_lo5;
    vcentre6     <= vcentre5;
    mean6        <= mean5;
    zone_lo6     <= zone_lo5;
    zone_mean6   <= zone_mean5;
    dither_up6   <= dither_up5;
    dither_down6 <= dither_down5;
    wide6        <= wide5;
    skew6        <= skew5;
    track_ok6    <= track_ok5;
    track_skew6  <= track_skew5;
    ck_skew6     <= ck_skew5;
    toward_down6 <= (kval5 - ck_step5 < -8'sd63) ? -8'sd63 : kval5 - ck_step5;
    toward_up6   <= (kval5 + ck_step5 > 8'sd63) ? 8'sd63 : kval5 + ck_step5;
    centre_code6 <= (centre_sum5 < 0) ? 6'd0 : ((centre_sum5 > 10'sd255) ? 6'd63 : 6'(centre_sum5 >>> 2));
    ui_codes6    <= 6'((8'(s5.ui_half) + 8'd1) >> 1);
    ck_move6     <= {ck_size5, 1'b0} >= 9'({ck_step5, 2'b00});
  end

  // STAGE 7: PH CENTRE WITH A WRAP BY ONE UI NEAR EITHER END
  visit_t            s7;
  logic signed [7:0] kval7, kmin7, kmax7, mid7, step_up7, step_down7, toward_hi7, toward_lo7, vcentre7, mean7;
  logic signed [7:0] zone_lo7, zone_mean7, skew7, track_skew7, ck_skew7, toward_down7, toward_up7;
  logic signed [9:0] dither_up7, dither_down7;
  logic [5:0]        centre_code7, ui_codes7, wrapped_down7;
  logic [6:0]        wrapped_up7, wrapped_up6;
  logic              wide7, track_ok7, ck_move7, wrap_up7, wrap_down7;

  assign wrapped_up6 = 7'(centre_code6) + 7'(ui_codes6);

  always_ff @(posedge clk) begin
    s7            <= s6;
    s7.on         <= rst_n && s6.on;
    kval7         <= kval6;
    kmin7         <= kmin6;
    kmax7         <= kmax6;
    mid7          <= mid6;
    step_up7      <= step_up6;
    step_down7    <= step_down6;
    toward_hi7    <= toward_hi6;
    toward_lo7    <= toward_lo6;
    vcentre7      <= vcentre6;
    mean7         <= mean6;
    zone_lo7      <= zone_lo6;
    zone_mean7    <= zone_mean6;
    dither_up7    <= dither_up6;
    dither_down7  <= dither_down6;
    wide7         <= wide6;
    skew7         <= skew6;
    track_ok7     <= track_ok6;
    track_skew7   <= track_skew6;
    ck_skew7      <= ck_skew6;
    toward_down7  <= toward_down6;
    toward_up7    <= toward_up6;
    ck_move7      <= ck_move6;
    centre_code7  <= centre_code6;
    ui_codes7     <= ui_codes6;
    wrapped_up7   <= wrapped_up6;
    wrapped_down7 <= centre_code6 - ui_codes6;
    wrap_up7      <= s6.ui_valid && centre_code6 < 6'd4 && wrapped_up6 <= 7'd63 && s6.slip != 2'b11;
    wrap_down7    <= s6.ui_valid && centre_code6 > 6'd59 && centre_code6 >= ui_codes6 && s6.slip != 2'b01;
  end

  // STAGE 8: THE STEP
  logic              observation;
  logic signed [7:0] frozen, set_val;
  logic              set_en, set_fail;
  search_t           next;
  logic signed [1:0] slip_next;
  logic              slip_change;
  logic [1:0]        load_arg;

  assign load_arg = s7.arg[1:0];
  assign frozen   = s7.arg[3] ? s7.search.lo : mean7;

  always_comb
    case (s7.meas)
      M_ERR:   observation = (s7.acc != 12'sd0);
      M_SKEW:  observation = skew7[7];
      default: observation = (s7.acc == 12'sd0 && (s7.op == OP_TAKEHI || s7.op == OP_TAKEMID))
                             ? (s7.arg[0] ? s7.search.s_lo : !s7.search.s_lo) : s7.acc[11];
    endcase

  // next code of the knob
  always_comb begin
    set_en  = s7.on;
    set_val = kval7;
    case (s7.op)
      OP_LOAD:     set_val = (load_arg == 2'd1) ? kval7 : kmin7;
      OP_TAKELO:   set_val = s7.search.hi;
      OP_TAKEHI:   set_val = mid7;
      OP_TAKEMID:  set_val = (observation == s7.search.s_lo) ? toward_hi7 : toward_lo7;
      OP_DITHER:   set_val = (observation == s7.search.s_lo) ? step_up7 : step_down7;
      OP_FREEZE:   set_val = s7.arg[2] ? (s7.arg[3] ? zone_lo7 : zone_mean7) : frozen;
      OP_VSAVE:    set_val = s7.search.v0;
      OP_VCENTRE:  set_val = s7.search.vskip ? s7.search.v0 : vcentre7;
      OP_RESTORE:  set_val = s7.search.v0;
      OP_PHCENTRE:
        if (s7.arg[0] && wrap_up7)        set_val = $signed({1'b0, wrapped_up7});
        else if (s7.arg[0] && wrap_down7) set_val = $signed({2'b00, wrapped_down7});
        else                              set_val = $signed({2'b00, centre_code7});
      // towards equal crossings: down when the skew is positive and rises with the code; in a second
      // search (arg bit 3) only the lanes whose odd slicer sat a UI away move
      OP_CKSTEP:
        if ((!s7.arg[3] || s7.search.ck_fix) && ck_move7)
          set_val = ((ck_skew7 > 0) == ck_pol) ? toward_down7 : toward_up7;
      OP_CKJUMP:
        if (!s7.paired) set_val = ((s7.search.skew0 > 0) == ck_pol) ? kval7 + 8'sd32 : kval7 - 8'sd32;
      OP_CKTRACK:
        if (track_ok7 && track_skew7 > 8'sd1)       set_val = ck_pol ? step_down7 : step_up7;
        else if (track_ok7 && track_skew7 < -8'sd1) set_val = ck_pol ? step_up7 : step_down7;
      default:     set_en = 1'b0;
    endcase
  end

  // search state and failures
  always_comb begin
    next     = s7.search;
    set_fail = 1'b0;
    case (s7.op)
      OP_LOAD: begin
        next.load_mode  = load_arg;
        next.v0         = kval7;
        next.lo         = (load_arg == 2'd1) ? kval7 : kmin7;
        next.hi         = (load_arg == 2'd2) ? kval7 : kmax7;
        next.dither_sum = '0;
        next.vskip      = 1'b0;
      end
      OP_TAKELO: begin
        next.s_lo    = observation;
        next.zero_lo = (s7.acc == 12'sd0);
      end
      OP_TAKEHI:
        if (s7.search.load_mode == 2'd0 && s7.meas != M_ERR && s7.meas != M_SKEW) begin
          // a zero window at one end puts that end in the dead zone; at both ends, or one sign at
          // both, there is nothing to find in range
          if (s7.search.zero_lo && s7.acc == 12'sd0) set_fail = 1'b1;
          else if (s7.search.zero_lo) next.s_lo = !s7.acc[11];
          else if (s7.acc != 12'sd0 && s7.acc[11] == s7.search.s_lo) set_fail = 1'b1;
        end else if (observation == s7.search.s_lo) begin
          // both ends alike: no crossing in range, or a vertical edge beyond the end
          if (s7.search.load_mode == 2'd0) set_fail = 1'b1;
          else if (s7.search.load_mode == 2'd1) begin
            if (s7.search.s_lo) next.vskip = 1'b1;
            next.lo = s7.search.hi;
          end else begin
            if (observation) next.vskip = 1'b1;
            next.hi = s7.search.lo;
          end
        end else if (s7.search.load_mode == 2'd2 && observation) next.vskip = 1'b1;
        else if (s7.search.load_mode == 2'd1 && s7.search.s_lo) next.vskip = 1'b1;
      OP_TAKEMID:
        if (wide7) begin
          if (observation == s7.search.s_lo) next.lo = kval7;
          else                               next.hi = kval7;
        end
      OP_DITHER:
        if (s7.arg[0]) next.dither_sum = (observation == s7.search.s_lo) ? dither_up7 : dither_down7;
      OP_CKSTEP:
        if (s7.arg[2:0] == 3'd0 && !s7.arg[3]) begin
          next.skew0 = ck_skew7;
          next.v0    = kval7;
        end
      OP_CKJUMP: begin
        next.ck_fix = !s7.paired;
        next.v0     = kval7;
      end
      OP_FREEZE:
        if (s7.arg[1]) next.saved = frozen;
      OP_VSAVE: next.upper_edge = s7.search.lo;
      default: ;
    endcase
    // the first of two searches may stop at an end of a dead zone that reaches the range's end
    if (s7.op == OP_FREEZE && !s7.arg[1] && (set_val == kmin7 || set_val == kmax7)) set_fail = 1'b1;
    if (s7.op == OP_CKSTEP && s7.arg[2:0] == 3'd5 && !s7.arg[3] && (set_val > 8'sd30 || set_val < -8'sd30))
      set_fail = 1'b1;
  end

  assign slip_change = s7.op == OP_PHCENTRE && s7.arg[0] && ui_codes7 != 6'd0 && (wrap_up7 || wrap_down7);
  assign slip_next   = wrap_up7 ? $signed(s7.slip) - 2'sd1 : $signed(s7.slip) + 2'sd1;

  // WRITE STAGE
  logic       w_on, w_wr, w_fail, w_slip_wr;
  logic [3:0] w_lane;
  logic [2:0] w_knob;
  logic [6:0] w_code;
  logic [1:0] w_slip;
  logic [5:0] set_mag;
  logic       set_neg;

  assign set_mag = magnitude(set_val);
  assign set_neg = (set_val < 0);

  always_ff @(posedge clk)
    if (!rst_n) begin
      w_on      <= 1'b0;
      w_wr      <= 1'b0;
      w_fail    <= 1'b0;
      w_slip_wr <= 1'b0;
      w_lane    <= '0;
      w_knob    <= K_PH;
      w_code    <= '0;
      w_slip    <= '0;
    end else begin
      w_on      <= s7.on;
      w_wr      <= s7.on && set_en;
      w_fail    <= s7.on && set_fail;
      w_slip_wr <= s7.on && slip_change;
      w_lane    <= s7.lane;
      w_knob    <= s7.knob;
      w_slip    <= slip_next;
      case (s7.knob)
        K_OFS, K_CKOFS:   w_code <= {set_neg, set_mag};
        K_TRIME, K_TRIMO: w_code <= {2'b00, set_neg, set_mag[3:0]};
        K_EG:             w_code <= {2'b00, set_val[4:0]};
        K_RC:             w_code <= {4'b0000, set_val[2:0]};
        default:          w_code <= {1'b0, set_val[5:0]};
      endcase
    end

  // Every field is written by the operation that starts a search before any operation reads it, so the
  // state needs no reset.
  always_ff @(posedge clk)
    if (s7.on) search[s7.lane] <= next;

  always_comb
    for (int l = 0; l < LANES; l++) begin
      wr[l]      = w_wr && w_lane == 4'(l);
      fail[l]    = w_fail && w_lane == 4'(l);
      slip_wr[l] = w_slip_wr && w_lane == 4'(l);
    end

  assign wr_knob = w_knob;
  assign wr_code = w_code;
  assign wr_slip = w_slip;

  logic unused;
  assign unused = ^{w_on, s7, skew7, cross_skew3};

endmodule
