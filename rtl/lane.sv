// One lane: generators, checker, window counter, codes, and its own part of every search.
module lane
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,      // synchronous
  input  logic        load,       // start: the generator takes its seed
  input  logic [6:0]  seed,

  // broadcast from the sequencer, taken by every lane in the same cycle
  input  op_t         op_in,
  input  knob_t       knob_in,
  input  meas_t       meas_in,
  input  logic [7:0]  arg_in,
  input  logic        acc_clr_in,
  input  logic        acc_en_in,
  input  logic        count_in,

  input  logic [6:0]  arg2_in,    // with OP_PHCENTRE: the shared eye width and its valid bit

  // writes of the register bus
  input  logic        wr_en,
  input  logic [2:0]  wr_field,
  input  logic [6:0]  wr_data,

  // transmitter
  input  logic [1:0]  tx_sel,     // 0 mid, 1 PRBS7, 2 user data
  input  logic        enabled,
  input  logic [15:0] user_tx,
  output logic [15:0] tx_word,
  output logic        mid,

  // receiver
  input  logic [15:0] rx_in,      // the slicers' decisions, bit 2j the even slicer's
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
  output logic        locked,
  output logic        clean,
  output logic        paired,     // an error-free word in the last phase scan

  // read-back chain: a load strobe takes field rd_field of every lane, then the chain moves a lane a cycle
  input  logic        rd_load_in,
  input  logic [2:0]  rd_field_in,
  input  logic [7:0]  rb_in,      // from the lane before; 0 at lane 0
  output logic [7:0]  rb_out,

  // reference chain: the last UI and whole eye width measured by this lane or one before it
  input  logic [13:0] ref_in,     // {UI valid, UI, width valid, width}; 0 at lane 0
  output logic [13:0] ref_out,

  output logic        in_window   // settle or count, as this lane takes them
);

  // BROADCAST REGISTER
  // The operation and the window strobes are reset; knob, measure and argument act only with them.
  op_t        op;
  knob_t      knob;
  meas_t      meas;
  logic [7:0] arg;
  logic [6:0] arg2;
  logic       acc_clr, acc_en, count;

  always_ff @(posedge clk) begin
    knob <= knob_in;
    meas <= meas_in;
    arg  <= arg_in;
    arg2 <= arg2_in;
    if (!rst_n) begin
      op      <= OP_NOP;
      acc_clr <= 1'b0;
      acc_en  <= 1'b0;
      count   <= 1'b0;
    end else begin
      op      <= op_in;
      acc_clr <= acc_clr_in;
      acc_en  <= acc_en_in;
      count   <= count_in;
    end
  end

  // THE STEP'S OPERATIONS, DECODED WITH THE BROADCAST
  // The step's adder, clamp and code write make the lane's longest paths, so the operations that steer
  // them are decoded from op_in and registered with op, one flag each.
  logic do_load, do_takelo, do_takehi, do_takemid, do_dither, do_freeze, do_vcentre, do_restore;

  always_ff @(posedge clk)
    if (!rst_n) begin
      {do_load, do_takelo, do_takehi, do_takemid, do_dither, do_freeze, do_vcentre, do_restore} <= '0;
    end else begin
      do_load    <= (op_in == OP_LOAD);
      do_takelo  <= (op_in == OP_TAKELO);
      do_takehi  <= (op_in == OP_TAKEHI);
      do_takemid <= (op_in == OP_TAKEMID);
      do_dither  <= (op_in == OP_DITHER);
      do_freeze  <= (op_in == OP_FREEZE);
      do_vcentre <= (op_in == OP_VCENTRE);
      do_restore <= (op_in == OP_VSAVE) || (op_in == OP_RESTORE);
    end

  // CODE REGISTERS
  // The signed codes are held in two's complement, which the searches add to directly, and leave as
  // sign and magnitude, as the DACs and the bus take them. A written negative zero is held as zero.
  logic [2:0]        rc_q;
  logic [4:0]        eg_q;
  logic signed [6:0] ofs_q;
  logic signed [4:0] trime_q;
  logic signed [4:0] trimo_q;
  logic [5:0]        ph_q;
  logic signed [6:0] ckofs_q;

  // -64 and -16 are never held: every write is a code of the range
  function automatic logic [6:0] to_sm7(input logic signed [6:0] v);
    return {v[6], v[6] ? 6'(-v) : 6'(v)};
  endfunction

  function automatic logic [4:0] to_sm5(input logic signed [4:0] v);
    return {v[4], v[4] ? 4'(-v) : 4'(v)};
  endfunction

  function automatic logic signed [6:0] from_sm7(input logic [6:0] c);
    logic signed [6:0] m;
    m = $signed({1'b0, c[5:0]});
    return c[6] ? -m : m;
  endfunction

  function automatic logic signed [4:0] from_sm5(input logic [4:0] c);
    logic signed [4:0] m;
    m = $signed({1'b0, c[3:0]});
    return c[4] ? -m : m;
  endfunction

  logic [6:0] ofs_sm, ckofs_sm;
  logic [4:0] trime_sm, trimo_sm;

  assign ofs_sm    = to_sm7(ofs_q);
  assign ckofs_sm  = to_sm7(ckofs_q);
  assign trime_sm  = to_sm5(trime_q);
  assign trimo_sm  = to_sm5(trimo_q);

  assign rc        = rc_q;
  assign eg        = eg_q;
  assign ofs       = ofs_sm[5:0];
  assign ofs_s     = ofs_sm[6];
  assign trim_even = trime_sm;
  assign trim_odd  = trimo_sm;
  assign ph        = ph_q;
  assign ckofs     = ckofs_sm[5:0];
  assign ckofs_s   = ckofs_sm[6];

  // GENERATORS: OWN DATA AND THE ECHO REFERENCE
  logic [6:0]  gen_state, gen_next, gen_next15;
  logic [16:0] gen_bits;
  logic [6:0]  ref_state, ref_next15, ref_next16;
  logic [16:0] ref_bits;
  logic        ref_last;     // last bit of the previous reference word
  logic        ref_skip;     // advance 15 bits, one more bit of lag

  prbs7_gen u_gen (.state(gen_state), .bits(gen_bits), .next15(gen_next15), .next16(gen_next));
  prbs7_gen u_ref (.state(ref_state), .bits(ref_bits), .next15(ref_next15), .next16(ref_next16));

  logic unused_gen;
  assign unused_gen = ^{gen_bits[16], gen_next15};

  always_ff @(posedge clk)
    if (!rst_n)    gen_state <= 7'h7f;
    else if (load) gen_state <= seed;
    else           gen_state <= gen_next;

  // TRANSMIT WORD
  always_ff @(posedge clk)
    if (!rst_n) begin
      tx_word <= '0;
      mid     <= 1'b1;
    end else begin
      tx_word <= (tx_sel == 2'd2) ? user_tx : ((tx_sel == 2'd1) ? gen_bits[15:0] : 16'd0);
      mid     <= (tx_sel == 2'd0) || !enabled;
    end

  // RECEIVED WORD AND ITS CHECKER
  // Each slicer's stream is PRBS7 even when the odd slicer samples a UI away from where it should, and
  // only the interleaved stream shows that.
  logic [15:0] rx_word;
  logic [1:0]  rx_prev;      // last two bits of the previous word
  logic        bad_even, bad_odd, bad_word;
  logic [7:0]  errors;

  always_ff @(posedge clk)
    if (!rst_n) begin
      rx_word <= '0;
      rx_prev <= '0;
    end else begin
      rx_word <= rx_in;
      rx_prev <= rx_word[15:14];
    end

  prbs7_chk u_chk (
    .clk, .rst_n, .word(rx_word), .count, .clear(op == OP_CNTCLR),
    .bad_even, .bad_odd, .bad_word, .locked, .errors
  );

  assign clean = (errors == '0);

  // WINDOW TERMS
  // Every measure is one count of ones over a 16-bit vector: the balances count the ones, the echo top
  // the even bits that agree with the reference, and the echo edge the even bits where a transition
  // agrees plus the odd positions where none disagrees, so that it counts agreements less disagreements,
  // plus 8. The echo measures take the even slicer alone: the odd slicer's clock is trimmed only later.
  logic signed [10:0] term;
  logic               edge_after;
  logic [15:0]        earlier, later, turns, agree, disagree, counted;
  logic [4:0]         ones;

  assign earlier  = edge_after ? ref_bits[15:0] : {ref_bits[14:0], ref_last};
  assign later    = edge_after ? ref_bits[16:1] : ref_bits[15:0];
  assign turns    = earlier ^ later;
  assign agree    = turns & EVEN_BITS & ~(rx_word ^ later);
  assign disagree = turns & EVEN_BITS & (rx_word ^ later);

  logic unused_disagree;
  assign unused_disagree = disagree[15];   // an odd bit, always 0

  always_comb
    case (meas)
      M_BAL:   counted = rx_word;
      M_BALE:  counted = rx_word & EVEN_BITS;
      M_BALO:  counted = rx_word & ~EVEN_BITS;
      M_TOP:   counted = ~(rx_word ^ ref_bits[15:0]) & EVEN_BITS;
      default: counted = agree | ~{disagree[14:0], 1'b0} & ~EVEN_BITS;
    endcase

  assign ones = 5'($countones(counted));

  always_comb
    case (meas)
      M_BAL:                 term = 11'(signed'({5'b0, ones, 1'b0})) - 11'sd16;
      M_BALE, M_BALO, M_TOP: term = 11'(signed'({5'b0, ones, 1'b0})) - 11'sd8;
      M_EDGE:                term = 11'(signed'({6'b0, ones})) - 11'sd8;
      M_ERR:                 term = (bad_even | bad_odd) ? 11'sd1 : 11'sd0;
      default:               term = 11'sd0;
    endcase

  // ACCUMULATOR
  // acc holds from the window's close until the next window clears it. The term is registered before
  // it is added, since the reference, the count of ones and the adder do not fit one cycle at the slow
  // corner; a window's last word is then added a cycle after its strobe, within WINDOW_LAG.
  logic signed [10:0] acc, term_q;
  logic               acc_add;
  logic               err_even, err_odd, err_word;
  logic [10:0]        score;

  always_ff @(posedge clk) begin
    term_q <= term;
    if (!rst_n) acc_add <= 1'b0;
    else        acc_add <= acc_en;
  end

  always_ff @(posedge clk)
    if (!rst_n || acc_clr) begin
      acc      <= '0;
      err_even <= 1'b0;
      err_odd  <= 1'b0;
      err_word <= 1'b0;
    end else begin
      if (acc_add) acc <= acc + term_q;
      if (acc_en) begin
        err_even <= err_even | bad_even;
        err_odd  <= err_odd | bad_odd;
        err_word <= err_word | bad_word;
      end
    end

  assign score = acc[10] ? 11'(-acc) : 11'(acc);
  assign in_window = acc_clr || acc_en || acc_add;

  // SCAN RESULTS
  logic       scan_fail, clamped;
  logic [5:0] scan_base;            // ph where the lane's scan started
  op_t        track_op;

  // a take at a code that a local scan clamped to an end of the range is the same code again; the
  // choice is made from op_in and registered with op, since scan_track decodes it on its longest paths
  always_ff @(posedge clk)
    if (!rst_n) track_op <= OP_NOP;
    else        track_op <= op_t'((op_in == OP_SCANTAKE && clamped) ? OP_NOP : op_in);

  logic [6:0] best_lag;
  logic [5:0] top_ph, edge_ph;
  logic       found, start_cut, end_cut, gap_valid, ui_valid;
  logic signed [6:0] skew_start;
  logic signed [7:0] skew;
  logic [6:0] gap;
  logic [5:0] best_start, best_len, ui;

  scan_track u_track (
    .clk, .op(track_op), .arg, .score, .code(ph_q), .base(scan_base), .open_even(!err_even), .open_odd(!err_odd),
    .fail(scan_fail), .best_lag, .top_ph, .edge_ph, .edge_after,
    .found, .best_start, .best_len, .skew, .skew_start, .start_cut, .end_cut, .gap_valid, .gap, .ui, .ui_valid
  );

  // REFERENCE AND LAG
  // Every lane steps through the lags together; in the seek each reference stops at its own best lag.
  assign ref_skip = (op == OP_LAGTAKE) || (op == OP_LAGSEEK && arg[6:0] < best_lag);

  always_ff @(posedge clk)
    if (!rst_n) begin
      ref_state <= 7'h7f;
      ref_last  <= 1'b0;
    end else begin
      ref_last <= ref_bits[15];
      if (op == OP_LAGCLR) ref_state <= gen_next;
      else if (ref_skip)   ref_state <= ref_next15;
      else                 ref_state <= ref_next16;
    end

  // PHASE SCAN
  // Where the lane's scan runs: the whole range, or a local scan about the ph it started from.
  logic       scan_local;
  logic [5:0] scan_half, scan_from, scan_code;
  logic signed [7:0] local_code;

  assign local_code = 8'($signed({2'b00, scan_base})) + 8'($signed({1'b0, arg[6:0]}))
                    - 8'($signed({2'b00, scan_half}));

  always_comb
    if (!scan_local)          scan_code = arg[5:0];
    else if (local_code < 0)  scan_code = 6'd0;
    else if (local_code > 63) scan_code = 6'd63;
    else                      scan_code = local_code[5:0];

  // The scan's extent is set by its clear before any take reads it.
  always_ff @(posedge clk) begin
    if (op == OP_SCANCLR) begin
      scan_local <= (arg[5:0] != 6'd0);
      scan_half  <= arg[5:0];
      scan_base  <= ph_q;
    end
    if (op == OP_SCANSET) clamped <= scan_local && (local_code < 0 || local_code > 63);
  end

  always_ff @(posedge clk)
    if (!rst_n) begin
      scan_from <= 6'd32;
      paired    <= 1'b0;
    end else begin
      if (op == OP_SCANTAKE && !err_word) paired <= 1'b1;
      if (op == OP_SCANCLR && !arg[6]) begin
        paired <= 1'b0;
        if (arg[7]) scan_from <= ph_q;
      end
    end

  // SEARCH STATE
  // A bisection keeps the last code found on its low side, the code that it started from and, between
  // two searches, the end of the first. Every lane steps by the same size, which the sequencer sends.
  logic signed [6:0] v0, lo, saved;
  logic signed [3:0] rel;          // the dither's codes so far, summed relative to the present code
  logic              s_lo, zero_lo, vskip, hold;
  logic              ck_fix;       // the second clock-offset search moves this lane
  logic              skew0_up;     // the skew at ckofs 0 was positive
  logic [1:0]        slip;

  // KNOB VALUE AND RANGE
  // Taken from the broadcast with the operation, so that a step starts from a register. No code moves in
  // the cycle before an operation (the sequencer spaces its operations, and the bus and the phase unit
  // write only between steps), so the value taken is that of the code when the operation acts.
  logic signed [7:0] kval, kmin, kmax;

  function automatic logic signed [7:0] code_of(input knob_t k);
    case (k)
      K_OFS:   return 8'(ofs_q);
      K_TRIME: return 8'(trime_q);
      K_TRIMO: return 8'(trimo_q);
      K_EG:    return $signed({3'b000, eg_q});
      K_RC:    return $signed({5'b00000, rc_q});
      K_CKOFS: return 8'(ckofs_q);
      default: return $signed({2'b00, ph_q});
    endcase
  endfunction

  always_ff @(posedge clk) begin
    kval <= code_of(knob_in);
    case (knob_in)
      K_OFS, K_CKOFS:   begin kmin <= -8'sd63; kmax <= 8'sd63; end
      K_TRIME, K_TRIMO: begin kmin <= -8'sd15; kmax <= 8'sd15; end
      K_EG:             begin kmin <= 8'sd0;   kmax <= 8'sd31; end
      K_RC:             begin kmin <= 8'sd0;   kmax <= 8'sd7;  end
      default:          begin kmin <= 8'sd0;   kmax <= 8'sd63; end
    endcase
  end

  // The window's count is read at least WINDOW_LAG cycles after its last word, so its zero test is
  // registered too.
  logic acc_zero;
  always_ff @(posedge clk) acc_zero <= (acc == 11'sd0);

  // THE STEP
  // A search from the low end of its range (arg[2:1]: 0 the whole range, 1 from the code up, 2 from the
  // code down) tests the last low-side code plus a step that halves at every window, never past the
  // high end, which is on the high side: the high end is kmax, or the starting code when searching down.
  logic signed [7:0] add_a, add_b, set_val, zone, upper, step, mean_shift, tested;
  logic signed [8:0] sum;
  logic [1:0]        add_k, span;
  logic signed [4:0] rel_round;
  logic              observation, low_side, found_low, set_en, set_fail, at_end, dither_move;

  always_comb
    case (meas)
      M_ERR:   observation = !acc_zero;
      default: observation = (acc_zero && (do_takehi || do_takemid))
                             ? (arg[0] ? s_lo : !s_lo) : acc[10];
    endcase

  assign span       = arg[2:1];
  assign low_side   = (observation == s_lo);
  assign upper      = (span == 2'd2) ? 8'(v0) : kmax;
  assign step       = arg[6] ? 8'sd1 <<< arg[5:3] : 8'sd0;
  assign found_low  = low_side && !hold && kval != upper;
  assign rel_round  = {rel[3], rel} + 5'sd2;
  assign mean_shift = 8'(rel_round >>> 2);

  always_comb begin
    add_a = kval;
    add_b = 8'sd0;
    add_k = 2'd0;
    if (do_takehi) begin
      add_a = 8'(lo);
      add_b = step;
    end else if (do_takemid) begin
      add_a = found_low ? kval : 8'(lo);
      add_b = step;
    end else if (do_dither) add_b = low_side ? 8'sd1 : -8'sd1;
    else if (do_freeze) begin
      if (arg[2]) begin
        add_a = 8'(saved);
        add_b = 8'(lo);
        add_k = 2'd1;
      end else add_b = mean_shift;
    end else if (do_vcentre) begin
      add_a = 8'(saved);
      add_b = 8'(lo);
      add_k = hold ? 2'd1 : 2'd2;
    end
  end

  assign sum    = 9'(add_a) + 9'(add_b) + 9'(add_k);
  assign tested = (sum > 9'(upper)) ? upper : 8'(sum);

  // middle of a dead zone from the last low code of one search (saved) to the last low-side code of the
  // other: a half code rounds towards the middle of the range, away from an end code
  assign zone = 8'(sum >>> 1) + 8'(sum[0] && sum < 9'(kmin) + 9'(kmax));

  assign at_end      = low_side ? (kval == kmax) : (kval == kmin);
  assign dither_move = !at_end;

  always_comb begin
    set_en  = 1'b1;
    set_val = kval;
    if (do_load)          set_val = (arg[1:0] == 2'd1) ? kval : kmin;
    else if (do_takelo)   set_val = upper;
    else if (do_takehi)   set_val = (span == 2'd1 && low_side) ? kmax : tested;
    else if (do_takemid)  set_val = tested;
    else if (do_dither)   set_val = dither_move ? 8'(sum) : kval;
    else if (do_freeze)   set_val = arg[2] ? zone : (arg[3] ? 8'(lo) : 8'(sum));
    else if (do_restore)  set_val = 8'(v0);
    else if (do_vcentre)  set_val = vskip ? 8'(v0) : 8'(sum >>> 1);
    else                  set_en = 1'b0;
  end

  // search state and failures
  always_comb begin
    set_fail = 1'b0;
    if (do_takehi) begin
      if (span == 2'd0 && meas != M_ERR) begin
        // a zero window at one end puts that end in the dead zone; at both ends, or one sign at both,
        // there is nothing to find in range
        if (zero_lo && acc_zero) set_fail = 1'b1;
        else if (!zero_lo && !acc_zero && acc[10] == s_lo) set_fail = 1'b1;
      end else if (low_side && span == 2'd0) set_fail = 1'b1;
    end
    // the first of two searches may stop at an end of a dead zone that reaches the range's end
    if (do_freeze && !arg[1] && (set_val == kmin || set_val == kmax)) set_fail = 1'b1;
  end

  always_ff @(posedge clk)
    case (op)
      OP_LOAD: begin
        v0    <= 7'(kval);
        lo    <= (arg[1:0] == 2'd1) ? 7'(kval) : 7'(kmin);
        rel   <= '0;
        vskip <= 1'b0;
        hold  <= 1'b0;
      end
      OP_TAKELO: begin
        s_lo    <= observation;
        zero_lo <= acc_zero;
      end
      OP_TAKEHI:
        if (span == 2'd0 && meas != M_ERR) begin
          if (zero_lo && !acc_zero) s_lo <= !acc[10];
        end else if (low_side) begin
          // both ends alike: a vertical edge beyond the end, and nothing more to search
          hold <= 1'b1;
          if (span == 2'd1) begin
            if (s_lo) vskip <= 1'b1;
            lo <= 7'(kmax);
          end else if (span == 2'd2 && observation) vskip <= 1'b1;
        end else if (span == 2'd2 && observation) vskip <= 1'b1;
        else if (span == 2'd1 && s_lo) vskip <= 1'b1;
      OP_TAKEMID:
        if (found_low) lo <= 7'(kval);
      // each code already in the mean moves by the step against the present code (arg[2:1] of them)
      OP_DITHER:
        if (dither_move) rel <= low_side ? rel - 4'($signed({2'b00, arg[2:1]}))
                                         : rel + 4'($signed({2'b00, arg[2:1]}));
      // the clock-offset search keeps its start and the direction of the skew at ckofs 0
      OP_CKSTEP:
        if (arg[2:0] == 3'd0 && !arg[3]) begin
          skew0_up <= found && skew > 0;
          v0       <= 7'(kval);
        end
      OP_CKJUMP: begin
        ck_fix <= !paired;
        v0     <= 7'(kval);
      end
      OP_FREEZE:
        if (arg[1]) saved <= 7'(set_val);
      OP_VSAVE: saved <= lo;
      default: ;
    endcase

  // THE STEP'S RESULT
  // The new code and a failure are registered and take effect a cycle later, so that the adder and the
  // clamp end at a register; seq's lags count from the operation and leave room for the cycle.
  logic              set_en_q, set_fail_q;
  logic signed [6:0] set_val_q;
  knob_t             set_knob;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      set_en_q   <= 1'b0;
      set_fail_q <= 1'b0;
    end else begin
      set_en_q   <= set_en;
      set_fail_q <= set_fail;
    end
    set_val_q <= 7'(set_val);
    set_knob  <= knob;
  end


  // ONCE-PER-SCAN STEPS
  // The centre of the phase step with its wrap by one UI, and the clock-offset steps, each from the
  // lane's own last scan. Their new code is registered and written a cycle later, as the step's is.
  // A run cut by an end of the scan has no edge there: the skew is then read from the other side alone,
  // both runs taken as wide as each other.
  logic signed [7:0] scan_skew, ck;
  logic              whole;

  assign scan_skew = (!start_cut && !end_cut) ? skew
                   : (!start_cut ? 8'(skew_start) <<< 1
                   : (!end_cut ? (skew - 8'(skew_start)) <<< 1 : skew));
  assign whole     = !(start_cut && end_cut);
  assign ck        = 8'(ckofs_q);

  // ONE UI AND ONE EYE
  // A lane that measured no UI of its own takes the last that any lane measured, and a lane whose
  // overlap was cut takes the last whole eye width: every lane's clock path is the same circuit, and
  // every lane's eye is about as wide. Both reach the sequencer along the reference chain, and come
  // back with the centre's operation.
  logic [5:0] ui_use, width_shared;
  logic       ui_own, ui_known, width_own, width_valid;

  assign ui_own       = ui_valid && ui != 6'd0;
  assign width_own    = found && !start_cut && !end_cut;
  assign ui_use       = ui_own ? ui : arg[6:1];
  assign ui_known     = ui_own || arg[7];
  assign width_shared = arg2[5:0];
  assign width_valid  = arg2[6];

  always_ff @(posedge clk)
    if (!rst_n) ref_out <= '0;
    else        ref_out <= {ui_own ? {1'b1, ui} : ref_in[13:7], width_own ? {1'b1, best_len} : ref_in[6:0]};

  // PH CENTRE, WRAPPED BY ONE UI NEAR EITHER END
  // The middle of the longest overlap of the two eyes. An overlap that an end of the scan cuts is placed
  // half a UI from the middle of the gap at its other side or, without a UI, half an eye from its own
  // uncut end, where that lies between the cut end and the overlap's middle: the eye's true middle can
  // lie nowhere else. In a re-centring window (arg bit 0) a centre within 4 codes of an end moves a UI
  // inwards and the user word a bit, so the stream keeps its order.
  logic [5:0] centre, run_centre, wrapped_down;
  logic [6:0] wrapped_up;
  logic [7:0] gap_up, gap_down;     // half codes
  logic [8:0] run_twice, from_end, from_start;     // half codes
  logic       wrap_up, wrap_down, placed, cut, before_fits, after_fits, end_fits, start_fits;

  assign run_centre  = best_start + 6'((7'(best_len) + 7'd1) >> 1);
  assign cut         = start_cut != end_cut;
  assign gap_up      = 8'(gap) + 8'(ui_use);
  assign gap_down    = 8'(gap) - 8'(ui_use);
  assign placed      = cut && gap_valid && ui_known;
  assign run_twice   = 9'({best_start, 1'b0}) + 9'(best_len);
  assign before_fits = 8'(gap) >= 8'(ui_use) && 9'(gap_down) <= run_twice;     // cut at its start
  assign after_fits  = 9'(8'(gap) + 8'(ui_use)) <= 9'd126 && 9'(gap_up) >= run_twice;   // cut at its end

  assign from_end    = run_twice + 9'(best_len) - 9'(width_shared);           // cut at its start
  assign from_start  = run_twice - 9'(best_len) + 9'(width_shared);           // cut at its end
  assign end_fits    = width_valid && width_shared >= best_len && from_end <= run_twice;
  assign start_fits  = width_valid && width_shared >= best_len && from_start >= run_twice
                       && from_start <= 9'd126;

  always_comb
    if (placed && start_cut && before_fits)      centre = 6'((gap_down + 8'd1) >> 1);
    else if (placed && end_cut && after_fits)    centre = 6'((gap_up + 8'd1) >> 1);
    else if (cut && start_cut && end_fits)       centre = 6'((from_end + 9'd1) >> 1);
    else if (cut && end_cut && start_fits)       centre = 6'((from_start + 9'd1) >> 1);
    else                                         centre = run_centre;

  assign wrapped_up   = 7'(centre) + 7'(ui);
  assign wrapped_down = centre - ui;
  assign wrap_up      = arg[0] && ui_own && centre < 6'd4 && wrapped_up <= 7'd63 && slip != 2'b11;
  assign wrap_down    = arg[0] && ui_own && centre > 6'd59 && centre >= ui && slip != 2'b01;

  // CLOCK OFFSET
  // ckofs moves from 0 by 8, 8, 8, 4, 2 and 1 codes towards equal centres, down when the skew is
  // positive and rises with the code (arg bit 4, the polarity); a step is taken only when the skew is at
  // least the step in ph codes, two thirds of what it moves, so a lane with little skew stays near 0. In
  // a second search (arg bit 3) only the lanes whose odd slicer sat a UI away move.
  logic signed [7:0] ck_step, ck_moved, ck_new;
  logic [8:0]        skew_size;
  logic              ck_move, ck_down, ck_pol;

  assign ck_pol    = arg[4];
  assign ck_step   = (arg[2:0] < 3'd3) ? 8'sd8 : 8'(8'sd8 >>> (arg[2:0] - 3'd2));
  assign skew_size = scan_skew[7] ? 9'(-scan_skew) : 9'(scan_skew);
  assign ck_down   = (scan_skew > 0) == ck_pol;
  assign ck_moved  = ck_down ? ((ck - ck_step < -8'sd63) ? -8'sd63 : ck - ck_step)
                             : ((ck + ck_step > 8'sd63) ? 8'sd63 : ck + ck_step);

  always_comb begin
    ck_move = 1'b0;
    ck_new  = ck;
    case (op)
      OP_CKSTEP:
        if ((!arg[3] || ck_fix) && found && skew_size >= 9'({ck_step, 1'b0})) begin
          ck_move = 1'b1;
          ck_new  = ck_moved;
        end
      // a lane with no error-free word moves 32 codes on, in the direction of the skew at ckofs 0
      OP_CKJUMP:
        if (!paired) begin
          ck_move = 1'b1;
          ck_new  = (skew0_up == ck_pol) ? ck + 8'sd32 : ck - 8'sd32;
        end
      // after READY one code towards equal centres, where the scan holds one side of both runs
      OP_CKTRACK:
        if (found && whole && scan_skew > 8'sd1) begin
          ck_move = ck != (ck_pol ? -8'sd63 : 8'sd63);
          ck_new  = ck_pol ? ck - 8'sd1 : ck + 8'sd1;
        end else if (found && whole && scan_skew < -8'sd1) begin
          ck_move = ck != (ck_pol ? 8'sd63 : -8'sd63);
          ck_new  = ck_pol ? ck + 8'sd1 : ck - 8'sd1;
        end
      default: ;
    endcase
  end

  // THE SCAN STEP'S RESULT
  logic              scan_wr, scan_slip, scan_fail_q;
  logic signed [6:0] scan_val;
  logic [1:0]        slip_val;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      scan_wr     <= 1'b0;
      scan_slip   <= 1'b0;
      scan_fail_q <= 1'b0;
    end else begin
      scan_wr     <= (op == OP_PHCENTRE) ? found : ck_move;
      scan_slip   <= op == OP_PHCENTRE && found && (wrap_up || wrap_down);
      scan_fail_q <= op == OP_CKSTEP && arg[2:0] == 3'd5 && !arg[3] && (ck_new > 8'sd30 || ck_new < -8'sd30);
    end
    slip_val <= wrap_up ? slip - 2'd1 : slip + 2'd1;
    if (op == OP_PHCENTRE)
      scan_val <= wrap_up ? 7'(wrapped_up) : (wrap_down ? {1'b0, wrapped_down} : {1'b0, centre});
    else
      scan_val <= 7'(ck_new);
  end

  // FAILURE AND SLIP
  always_ff @(posedge clk)
    if (!rst_n) begin
      fail <= 1'b0;
      slip <= '0;
    end else begin
      if (op == OP_CLRFAIL) fail <= 1'b0;
      if (set_fail_q || scan_fail || scan_fail_q) fail <= 1'b1;
      if (op == OP_SLIPCLR) slip <= '0;
      else if (scan_slip)   slip <= slip_val;
    end

  // USER WORD ALIGNMENT
  logic [17:0] rx_window;
  assign rx_window = {rx_word, rx_prev};
  always_comb
    case (slip)
      2'b11:   user_word = rx_window[0 +: 16];
      2'b01:   user_word = rx_window[2 +: 16];
      default: user_word = rx_window[1 +: 16];
    endcase

  // CODE WRITES
  // A search's step, a scan's step, the lane's own writes (a preset, a scan, the echo phases) and the
  // register bus never meet: the sequencer spaces its operations, and the bus writes only while no step
  // runs. A failure can end a step while a scan step's write is still in its register; that write wins.
  logic       local_wr;
  logic [5:0] local_ph;
  logic signed [6:0] preset_code, wr_code7;
  logic signed [4:0] wr_code5;

  always_comb begin
    local_wr = 1'b1;
    local_ph = ph_q;
    case (op)
      OP_SCANSET:  local_ph = scan_code;
      OP_SCANEND:  begin local_wr = scan_local; local_ph = scan_base; end
      OP_SCANBACK: local_ph = scan_from;
      OP_TOPEND:   local_ph = top_ph;
      OP_PHTOP:    local_ph = scan_base;
      OP_PHEDGE:   local_ph = edge_ph;
      default:     local_wr = 1'b0;
    endcase
  end

  assign preset_code = from_sm7(arg[6:0]);
  assign wr_code7    = from_sm7(wr_data[6:0]);
  assign wr_code5    = from_sm5(wr_data[4:0]);

  always_ff @(posedge clk)
    if (!rst_n) begin
      rc_q    <= 3'd4;
      eg_q    <= 5'd16;
      ofs_q   <= '0;
      trime_q <= '0;
      trimo_q <= '0;
      ph_q    <= 6'd32;
      ckofs_q <= '0;
    end else if (set_en_q) begin
      case (set_knob)
        K_OFS:   ofs_q   <= 7'(set_val_q);
        K_TRIME: trime_q <= 5'(set_val_q);
        K_TRIMO: trimo_q <= 5'(set_val_q);
        K_EG:    eg_q    <= set_val_q[4:0];
        K_RC:    rc_q    <= set_val_q[2:0];
        K_CKOFS: ckofs_q <= 7'(set_val_q);
        default: ph_q    <= set_val_q[5:0];
      endcase
    end else if (scan_wr) begin
      if (set_knob == K_CKOFS) ckofs_q <= scan_val;
      else                     ph_q    <= scan_val[5:0];
    end else if (op == OP_PRESET) begin
      case (knob)
        K_OFS:   ofs_q   <= preset_code;
        K_TRIME: trime_q <= 5'(preset_code);
        K_TRIMO: trimo_q <= 5'(preset_code);
        K_EG:    eg_q    <= arg[4:0];
        K_RC:    rc_q    <= arg[2:0];
        K_CKOFS: ckofs_q <= preset_code;
        default: ph_q    <= arg[5:0];
      endcase
    end else if (local_wr) ph_q <= local_ph;
    else if (wr_en) begin
      case (wr_field)
        3'd0:    rc_q    <= wr_data[2:0];
        3'd1:    eg_q    <= wr_data[4:0];
        3'd2:    ofs_q   <= wr_code7;
        3'd3:    trime_q <= wr_code5;
        3'd4:    trimo_q <= wr_code5;
        3'd5:    ph_q    <= wr_data[5:0];
        3'd6:    ckofs_q <= wr_code7;
        default: ;
      endcase
    end

  // READ-BACK CHAIN
  // The load strobe and the field are registered with the broadcast; every lane loads its own field at
  // once, and from then on passes on its neighbour's.
  logic       rd_load;
  logic [2:0] rd_field;
  logic [7:0] rd_data;

  always_ff @(posedge clk) begin
    rd_field <= rd_field_in;
    if (!rst_n) begin
      rd_load <= 1'b0;
      rb_out  <= '0;
    end else begin
      rd_load <= rd_load_in;
      rb_out  <= rd_load ? rd_data : rb_in;
    end
  end

  always_comb
    case (rd_field)
      3'd0:    rd_data = {5'd0, rc_q};
      3'd1:    rd_data = {3'd0, eg_q};
      3'd2:    rd_data = {1'b0, ofs_sm};
      3'd3:    rd_data = {3'd0, trime_sm};
      3'd4:    rd_data = {3'd0, trimo_sm};
      3'd5:    rd_data = {2'd0, ph_q};
      3'd6:    rd_data = {1'b0, ckofs_sm};
      default: rd_data = errors;
    endcase

  // TIMING ASSERTIONS
  // The sequencer spaces its operations so that no code moves while this lane settles or counts a
  // window, no operation reads the counter before its window's last word has been added, and no code
  // moves in the cycle before an operation (the knob's value and the count's zero test are registered).
`ifndef SYNTHESIS
  always @(posedge clk)
    if (rst_n) begin
      assert (!(in_window && (set_en_q || scan_wr || op == OP_PRESET || local_wr)))
        else $error("lane: a code moved inside its settle or count (op %s)", op.name());
      assert (!(acc_en && op != OP_NOP && op != OP_CNTCLR))
        else $error("lane: operation %s inside a window", op.name());
      assert ({do_load, do_takelo, do_takehi, do_takemid, do_dither, do_freeze, do_vcentre, do_restore}
              == {op == OP_LOAD, op == OP_TAKELO, op == OP_TAKEHI, op == OP_TAKEMID, op == OP_DITHER,
                  op == OP_FREEZE, op == OP_VCENTRE, op == OP_VSAVE || op == OP_RESTORE}
              && track_op == op_t'((op == OP_SCANTAKE && clamped) ? OP_NOP : op))
        else $error("lane: the step's decoded operation differs from %s", op.name());
      assert (!(set_en_q && (scan_wr || op == OP_PRESET || local_wr || wr_en))
              && !(scan_wr && (op == OP_PRESET || local_wr)))
        else $error("lane: a step's delayed write met another write of a code (op %s)", op.name());
      assert (op == OP_NOP || kval == code_of(knob))
        else $error("lane: a code moved in the cycle before operation %s", op.name());
      assert (!(do_takelo || do_takehi || do_takemid || do_dither) || acc_zero == (acc == 11'sd0))
        else $error("lane: operation %s read the count within a cycle of its last change", op.name());
    end
`endif

endmodule
