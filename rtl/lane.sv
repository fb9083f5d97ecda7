// One lane's word logic: generators, checkers, window counters, the echo lag search and code registers.
module lane
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,      // synchronous
  input  logic        load,       // start: the generator takes its seed
  input  logic [6:0]  seed,

  // broadcast, from the sequencer or the lane before
  input  logic [5:0]  op_in,
  input  logic [2:0]  knob_in,
  input  logic [2:0]  meas_in,
  input  logic [9:0]  arg_in,
  input  logic        acc_clr_in,
  input  logic        acc_en_in,
  input  logic        count_in,

  // the same a cycle later, to the next lane
  output logic [5:0]  op,
  output logic [2:0]  knob,
  output logic [2:0]  meas,
  output logic [9:0]  arg,
  output logic        acc_clr,
  output logic        acc_en,
  output logic        count,

  // register writes
  input  logic        wr_en,
  input  logic [2:0]  wr_field,
  input  logic [6:0]  wr_data,

  // engine writes
  input  logic        eng_wr,
  input  logic [2:0]  eng_knob,
  input  logic [6:0]  eng_code,   // in the knob's own format
  input  logic        eng_fail,
  input  logic        eng_slip_wr,
  input  logic [1:0]  eng_slip,

  // scan unit writes: what a scan found (the code that a local scan centres on, the echo top's and edge's
  // ph), and a scan that found nothing
  input  logic        trk_wr,
  input  logic [1:0]  trk_sel,
  input  logic [6:0]  trk_code,
  input  logic        trk_fail,

  // to the engine and the scan unit
  output logic signed [11:0] acc,
  output logic [6:0]  kcode,      // code of the broadcast knob, in its own format
  output logic        open_even,  // no PRBS7 error on the even slicer in the last window
  output logic        open_odd,
  output logic [6:0]  scan_target,
  output logic        paired,     // an error-free word in the last whole scan
  output logic [1:0]  slip,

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
  output logic        locked,
  output logic        clean,
  output logic [15:0] errors
);

  // BROADCAST STAGE
  // The operation and the window strobes are reset; knob, measure and argument act only with them.
  always_ff @(posedge clk) begin
    knob <= knob_in;
    meas <= meas_in;
    arg  <= arg_in;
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

  always_comb
    case (knob)
      K_OFS:   kcode = ofs_q;
      K_TRIME: kcode = {2'b00, trime_q};
      K_TRIMO: kcode = {2'b00, trimo_q};
      K_EG:    kcode = {2'b00, eg_q};
      K_RC:    kcode = {4'b0000, rc_q};
      K_CKOFS: kcode = ckofs_q;
      default: kcode = {1'b0, ph_q};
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

  always_ff @(posedge clk)
    if (!rst_n)    gen_state <= 7'h7f;
    else if (load) gen_state <= seed;
    else           gen_state <= gen_next;

  // RECEIVED WORD
  logic [15:0] rx_word;

  always_ff @(posedge clk)
    if (!rst_n) rx_word <= '0;
    else        rx_word <= rx_in;

  // CHECKERS, ONE A SLICER AND ONE ON THE WHOLE WORD
  // Each slicer's stream is PRBS7 even when the odd slicer samples a UI away from where it should, and
  // only the interleaved stream shows that.
  logic [7:0] rx_even, rx_odd;
  logic       bad_even, bad_odd, bad_word, locked_even, locked_odd, locked_word;
  logic [7:0] errors_even, errors_odd;
  logic       errors_word;      // the whole word's count is only ever compared with zero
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
  prbs7_chk #(.WIDTH(16), .COUNT(1)) u_chk_word (
    .clk, .rst_n, .word(rx_word), .count, .clear(count_clear),
    .bad(bad_word), .locked(locked_word), .errors(errors_word)
  );

  assign locked = locked_even & locked_odd & locked_word;
  assign errors = {errors_odd, errors_even};
  assign clean  = (errors_odd == '0) && (errors_even == '0) && !errors_word;

  // WINDOW TERMS
  // Every measure is one count of ones over a 16-bit vector, scaled: the balances count the ones, the
  // echo top the even bits that agree with the reference, and the echo edge the even bits where a
  // transition agrees plus the odd positions where none disagrees, so that it counts agreements less
  // disagreements, plus 8.
  logic signed [11:0] term;
  logic               err_even, err_odd, err_word;
  logic               edge_after;             // the rc edge lies after the echo top
  logic [15:0]        earlier, later, turns, agree, disagree, counted;
  logic [4:0]         ones;

  // The echo measures take the even slicer alone: the odd slicer's clock is trimmed only later, and
  // until then it can sample most of a UI away (a 50 ps skew at tt).
  localparam logic [15:0] EVEN = 16'h5555;
  assign earlier  = edge_after ? ref_bits[15:0] : {ref_bits[14:0], ref_last};
  assign later    = edge_after ? ref_bits[16:1] : ref_bits[15:0];
  assign turns    = earlier ^ later;
  assign agree    = turns & EVEN & ~(rx_word ^ later);
  assign disagree = turns & EVEN & (rx_word ^ later);

  logic unused_disagree;
  assign unused_disagree = disagree[15];   // an odd bit, always 0

  always_comb
    case (meas)
      M_BAL:   counted = rx_word;
      M_BALE:  counted = rx_word & EVEN;
      M_BALO:  counted = rx_word & ~EVEN;
      M_TOP:   counted = ~(rx_word ^ ref_bits[15:0]) & EVEN;
      default: counted = agree | ~{disagree[14:0], 1'b0} & ~EVEN;
    endcase

  assign ones = 5'($countones(counted));

  always_comb
    case (meas)
      M_BAL:                term = 12'(signed'({6'b0, ones, 1'b0})) - 12'sd16;
      M_BALE, M_BALO, M_TOP: term = 12'(signed'({6'b0, ones, 1'b0})) - 12'sd8;
      M_EDGE:               term = 12'(signed'({7'b0, ones})) - 12'sd8;
      M_ERR:                term = (bad_even | bad_odd) ? 12'sd1 : 12'sd0;
      default:              term = 12'sd0;
    endcase

  // ACCUMULATOR
  // The window's term and error flags are registered before they are summed, so acc and its flags settle
  // two cycles after the window's last word, within WINDOW_LAG. acc holds from the window's close until
  // the next window clears it, so the engine reads it whenever it visits.
  logic signed [11:0] term_q;
  logic               bad_even_q, bad_odd_q, bad_word_q, acc_clr_q, acc_en_q;
  logic [11:0]        acc_abs;

  always_ff @(posedge clk) begin
    term_q     <= term;
    bad_even_q <= bad_even;
    bad_odd_q  <= bad_odd;
    bad_word_q <= bad_word;
    acc_clr_q  <= rst_n && acc_clr;
    acc_en_q   <= rst_n && acc_en;
  end

  always_ff @(posedge clk)
    if (!rst_n || acc_clr_q) begin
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

  assign acc_abs = acc[11] ? 12'(-acc) : 12'(acc);

  // PHASE SCANS
  // The scan unit keeps each slicer's eye and crossing; the lane keeps where its scan runs.
  logic       scan_local;
  logic [5:0] scan_half, scan_base, scan_from;
  logic       cross_known;
  logic [5:0] cross_code;

  assign open_even = !err_even;
  assign open_odd  = !err_odd;

  // SCAN CODE
  logic [5:0]        scan_code;
  logic signed [8:0] local_code;

  assign local_code = 9'($signed({3'b000, scan_base})) + 9'($signed({2'b00, arg[6:0]}))
                    - 9'($signed({3'b000, scan_half}));
  always_comb
    if (!scan_local)          scan_code = arg[5:0];
    else if (local_code < 0)  scan_code = 6'd0;
    else if (local_code > 63) scan_code = 6'd63;
    else                      scan_code = local_code[5:0];

  // A local scan is centred on the code, or on the even slicer's crossing of the last scan (arg bit 6),
  // else its eye, as the scan unit last wrote them.
  logic [5:0] crossing_code;
  assign crossing_code = cross_known ? cross_code : ph_q;

  logic [1:0] rx_prev;      // last two bits of the previous word

  // Where a scan runs is set by its clear before any of its operations uses it (the scan units read the
  // target at every visit, but use it only in takes and ends), so only the code to put back and the
  // flags are reset.
  always_ff @(posedge clk) begin
    if (op == OP_SCANCLR) begin
      scan_local  <= (arg[5:0] != 6'd0);
      scan_half   <= arg[5:0];
      scan_base   <= arg[6] ? crossing_code : ph_q;
      scan_target <= (arg[5:0] == 6'd0) ? 7'd64 : {arg[6] ? crossing_code : ph_q, 1'b0};
    end
    if (trk_wr && trk_sel == TRK_CROSS) cross_code <= trk_code[5:0];
  end

  always_ff @(posedge clk)
    if (!rst_n) begin
      scan_from   <= 6'd32;
      rx_prev     <= '0;
      paired      <= 1'b0;
      cross_known <= 1'b0;
    end else begin
      rx_prev <= rx_word[15:14];
      if (trk_wr && trk_sel == TRK_CROSS) cross_known <= trk_code[6];
      if (op == OP_SCANTAKE && !err_word) paired <= 1'b1;
      if (op == OP_SCANCLR) begin
        paired <= 1'b0;
        if (arg[7]) scan_from <= ph_q;
      end
    end

  // USER WORD ALIGNMENT
  logic [17:0] rx_window;
  assign rx_window = {rx_word, rx_prev};
  always_comb
    case (slip)
      -2'sd1:  user_word = rx_window[0 +: 16];
      2'sd1:   user_word = rx_window[2 +: 16];
      default: user_word = rx_window[1 +: 16];
    endcase

  // REFERENCE AND LAG
  logic [6:0]  lag, best_lag;
  logic [10:0] best_score;

  assign ref_skip = (op == OP_LAGTAKE) || (op == OP_LAGSEEK && lag != best_lag);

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

  // The lag search starts with OP_LAGCLR, which sets its registers before any other of its operations.
  always_ff @(posedge clk)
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

  // ECHO TOP AND EDGE
  // The scan unit finds them and writes their ph at the end of each echo scan.
  logic [5:0] top_ph, edge_ph;

  always_ff @(posedge clk)
    if (!rst_n) begin
      top_ph     <= 6'd32;
      edge_ph    <= 6'd32;
      edge_after <= 1'b1;
    end else if (trk_wr && trk_sel == TRK_TOP) top_ph <= trk_code[5:0];
    else if (trk_wr && trk_sel == TRK_EDGE) begin
      edge_after <= trk_code[6];
      edge_ph    <= trk_code[5:0];
    end

  // FAILURE AND SLIP
  always_ff @(posedge clk)
    if (!rst_n) begin
      fail <= 1'b0;
      slip <= '0;
    end else begin
      if (op == OP_CLRFAIL) fail <= 1'b0;
      if (eng_fail || trk_fail
          || (op == OP_LAGCHECK && best_score < 11'(arg)))
        fail <= 1'b1;
      if (op == OP_SLIPCLR)  slip <= '0;
      else if (eng_slip_wr)  slip <= eng_slip;
    end

  // CODE WRITES
  // The engine's writes, the lane's own (a preset, a scan, the echo phases) and the register bus never
  // meet: the sequencer spaces its operations, and the bus writes only while no step runs.
  logic       local_wr;
  logic [5:0] local_ph;

  always_comb begin
    local_wr = 1'b1;
    local_ph = ph_q;
    case (op)
      OP_SCANSET:  local_ph = scan_code;
      OP_SCANEND:  begin local_wr = scan_local; local_ph = scan_base; end
      OP_SCANBACK: local_ph = scan_from;
      OP_PHTOP:    local_ph = top_ph;
      OP_PHEDGE:   local_ph = edge_ph;
      default:     local_wr = 1'b0;
    endcase
  end

  logic [6:0] preset_code;
  assign preset_code = arg[7] ? {1'b1, 6'(-arg[7:0])} : arg[6:0];

  always_ff @(posedge clk)
    if (!rst_n) begin
      rc_q    <= 3'd4;
      eg_q    <= 5'd16;
      ofs_q   <= '0;
      trime_q <= '0;
      trimo_q <= '0;
      ph_q    <= 6'd32;
      ckofs_q <= '0;
    end else if (eng_wr) begin
      case (eng_knob)
        K_OFS:   ofs_q   <= eng_code;
        K_TRIME: trime_q <= eng_code[4:0];
        K_TRIMO: trimo_q <= eng_code[4:0];
        K_EG:    eg_q    <= eng_code[4:0];
        K_RC:    rc_q    <= eng_code[2:0];
        K_CKOFS: ckofs_q <= eng_code;
        default: ph_q    <= eng_code[5:0];
      endcase
    end else if (op == OP_PRESET) begin
      case (knob)
        K_OFS:   ofs_q   <= preset_code;
        K_TRIME: trime_q <= {preset_code[6], preset_code[3:0]};
        K_TRIMO: trimo_q <= {preset_code[6], preset_code[3:0]};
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
        3'd2:    ofs_q   <= wr_data[6:0];
        3'd3:    trime_q <= wr_data[4:0];
        3'd4:    trimo_q <= wr_data[4:0];
        3'd5:    ph_q    <= wr_data[5:0];
        3'd6:    ckofs_q <= wr_data[6:0];
        default: ;
      endcase
    end

endmodule
