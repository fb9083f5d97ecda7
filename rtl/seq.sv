// Shared bring-up sequencer: step order, partner handshakes and the operations broadcast to the lanes.
module seq
  import dael_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        leader,

  // control
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic        recentre_en,
  input  logic        ckofs_pol,      // the odd crossing moves up in ph with the ckofs code
  input  logic [15:0] lane_en,
  input  logic [3:0]  settle,
  input  logic [4:0]  window,
  input  logic [5:0]  half_width,
  input  logic [7:0]  step_limit,     // 64 cycles a unit
  input  logic [7:0]  ack_limit,      // 64 cycles a unit
  input  logic [7:0]  check_words,    // 16 words a unit
  input  logic [7:0]  interval,       // 64 cycles a unit

  // impedance
  output logic        zcal_start,
  input  logic        zcal_busy,
  input  logic        zcal_fail,

  // lanes
  output op_t         op,
  output knob_t       knob,
  output meas_t       meas,
  output logic [7:0]  arg,
  output logic [6:0]  arg2,
  output logic        acc_clr,
  output logic        acc_en,
  output logic        count,
  input  logic [13:0] ref_end,        // the reference chain's end: {UI valid, UI, width valid, width}
  input  logic [15:0] lane_fail,
  input  logic [15:0] lane_locked,
  input  logic [15:0] lane_clean,
  input  logic [15:0] lane_misplaced,

  // transmitter and user data
  output logic [1:0]  tx_sel,         // 0 mid, 1 PRBS7, 2 user data
  output logic        ck_en,
  output logic        tx_ready,
  output logic        rx_valid,

  // sideband
  output logic [7:0]  sb_out,
  input  logic [7:0]  sb_in,
  output logic [7:0]  sb_sync,      // sb_in after the two-flop synchroniser

  // status
  output state_t      state,
  output cause_t      cause,
  output logic [3:0]  cause_lane,
  output logic [15:0] fail_mask,
  output logic [6:0]  steps,
  output logic [15:0] cycles,
  output logic [15:0] windows,
  output logic [7:0]  restarts
);

  // The verdict waits for the lanes' counts and their status register.
  localparam int CHECK_TAIL = 4;
  localparam logic [15:0] SYNC_SETTLE = 16'd64;

  localparam logic [5:0] GUARD     = 6'd32;   // words from the partner's SEND to its data at our slicers
  localparam logic [5:0] EDGE_HALF  = 6'd32;  // half width of the scan for the echo edge
  localparam logic [4:0] LONG_WINDOW = 5'd16; // words of the scan that the centre is taken from: each slicer
                                              //  meets all 127 PRBS7 patterns at every ph
  localparam logic [6:0] CK_STEPS   = 7'd6;   // ckofs steps of 8, 8, 8, 4, 2 and 1 codes

  // PARTNER FLAGS, TWO-FLOP SYNCHRONISED
  logic [7:0] sb_meta, partner;
  logic       partner_win_q;

  always_ff @(posedge clk)
    if (!rst_n) begin
      sb_meta       <= '0;
      partner       <= '0;
      partner_win_q <= 1'b0;
    end else begin
      sb_meta       <= sb_in;
      partner       <= sb_meta;
      partner_win_q <= partner[SB_WIN];
    end

  logic [3:0] sub;               // call within a step's program
  logic [1:0] check_phase;       // 0 lock, 1 clear, 2 count, 3 verdict

  // MODE
  logic [1:0] mode_q;
  logic       transmits, receives;
  assign transmits = (mode_q != MODE_RX);
  assign receives  = (mode_q != MODE_TX);

  // one call, as the step programs below describe it
  typedef struct packed {
    logic [2:0] proc;
    op_t        op;        // single operation
    knob_t      knob;
    meas_t      meas;
    logic [2:0] nmid;      // bisection steps after both ends
    logic [1:0] load;
    logic [2:0] fin;
    logic       dither;
    logic       zero_low;  // a zero window sides with the low end
    logic [7:0] arg;
    logic       last;      // last call of the step
  } call_t;

  call_t      call, pu;

  // ======================================================================
  // MEASURE UNIT: one window, or a scan of ph with a window at every code
  // ======================================================================
  localparam logic [2:0] MU_IDLE = 3'd0, MU_SETTLE = 3'd1, MU_WIN = 3'd2, MU_SCLR = 3'd3,
                         MU_SSET = 3'd4, MU_STAKE = 3'd5, MU_SEND = 3'd6, MU_WAIT = 3'd7;

  logic [2:0] mu;
  logic       mu_go, mu_go_scan, mu_go_quick, mu_go_long, mu_go_track;
  logic [1:0] mu_go_kind;             // 0 phase scan, 1 echo top, 2 echo edge
  logic [5:0] mu_go_half;
  logic       mu_scan, mu_quick, mu_long, mu_track;
  logic [1:0] mu_kind;
  logic [5:0] mu_half;
  logic [6:0] mu_i, mu_last;
  logic       mu_go_first, mu_first;  // the first scan of a search keeps ph to put back
  logic [4:0] mu_t;
  logic [2:0] mu_after;               // state after a wait for the lanes' pipelines
  logic [2:0] mu_wait;
  logic [7:0] full_score;             // largest echo sum of a window (even slicer), for the thresholds
  logic [4:0] short_window;           // phase scans take half a window
  logic       mu_abort;

  assign short_window = (window > 5'd1) ? window >> 1 : 5'd1;

  // The echo measures count the even slicer alone, so the lag search and the echo scans take a whole
  // window, eg two and rc eight, at most 31 words: only the own transitions count for rc, and its effect
  // at tt is small. Phase scans take half a window, a re-centring window's scan a whole one and the
  // centre's own scan a long one. Longer windows in the re-centring scan leave too few windows to follow
  // a drift of 0.28 UI.
  logic [4:0] window_length;
  always_comb
    if (mu_long)                    window_length = LONG_WINDOW;
    else if (mu_track)              window_length = window;
    else if (mu_scan && mu_kind == 2'd0) window_length = short_window;
    else if (mu_scan || mu_quick)   window_length = window;
    else if (pu.meas == M_EDGE)     window_length = (window > 5'd3) ? 5'd31 : {window[1:0], 3'b000};
    else if (pu.meas == M_TOP)      window_length = (window > 5'd15) ? 5'd31 : {window[3:0], 1'b0};
    else                            window_length = window;
  assign full_score   = {window, 3'b000};

  always_ff @(posedge clk)
    if (!rst_n) begin
      mu       <= MU_IDLE;
      mu_scan  <= 1'b0;
      mu_kind  <= '0;
      mu_long  <= 1'b0;
      mu_track <= 1'b0;
      mu_quick <= 1'b0;
      mu_half  <= '0;
      mu_first <= 1'b0;
      mu_i     <= '0;
      mu_last  <= '0;
      mu_t     <= '0;
      mu_after <= MU_IDLE;
      mu_wait  <= '0;
    end else if (mu_abort) mu <= MU_IDLE;
    else
      case (mu)
        MU_IDLE:
          if (mu_go) begin
            mu_scan  <= mu_go_scan;
            mu_kind  <= mu_go_kind;
            mu_long  <= mu_go_long;
            mu_track <= mu_go_track;
            mu_quick <= mu_go_quick;
            mu_half  <= mu_go_half;
            mu_first <= mu_go_first;
            mu_t     <= '0;
            mu       <= mu_go_scan ? MU_SCLR : MU_SETTLE;
          end
        // The window after a search settles a cycle longer than one after a scan's step.
        MU_SETTLE: begin
          mu_t <= mu_t + 5'd1;
          if (mu_quick || mu_t + 5'd1 >= 5'(settle) + 5'(!mu_scan)) begin
            mu_t <= '0;
            mu   <= MU_WIN;
          end
        end
        MU_WIN: begin
          mu_t <= mu_t + 5'd1;
          if (mu_t + 5'd1 >= window_length) begin
            mu_t     <= '0;
            mu_wait  <= 3'(WINDOW_LAG);
            mu_after <= mu_scan ? MU_STAKE : MU_IDLE;
            mu       <= MU_WAIT;
          end
        end
        MU_WAIT: begin
          mu_t <= mu_t + 5'd1;
          if (mu_t + 5'd1 >= 5'(mu_wait)) begin
            mu_t <= '0;
            mu   <= mu_after;
          end
        end
        MU_SCLR: begin
          mu_i    <= '0;
          mu_last <= (mu_half == 6'd0) ? 7'd63 : {mu_half, 1'b0};
          mu      <= MU_SSET;
        end
        MU_SSET: begin
          mu_t <= '0;
          mu   <= MU_SETTLE;
        end
        MU_STAKE:
          if (mu_i == mu_last) mu <= MU_SEND;
          else begin
            mu_i <= mu_i + 7'd1;
            mu   <= MU_SSET;
          end
        MU_SEND: mu <= MU_IDLE;
        default: mu <= MU_IDLE;
      endcase

  // ======================================================================
  // PROCEDURE UNIT: a bisection, the lag search, a scan or a single operation
  // ======================================================================
  localparam logic [2:0] PR_SINGLE = 3'd0, PR_BISECT = 3'd1, PR_LAG = 3'd2, PR_SCAN = 3'd3, PR_TOPSCAN = 3'd4,
                         PR_CKOFS = 3'd5;
  localparam logic [2:0] FIN_FREEZE = 3'd0, FIN_VSAVE = 3'd1, FIN_VCENTRE = 3'd2, FIN_LOSAVE = 3'd3,
                         FIN_LOMEAN = 3'd4;

  logic       pu_go, pu_busy;
  logic [3:0] pc;
  logic [6:0] pu_i;
  op_t        pu_op;
  logic [7:0] pu_arg;
  logic       pu_abort;
  logic [5:0] pu_wait;                // cycles left before every lane's codes have settled
  logic [5:0] chain_wait;             // cycles left before the reference chain holds the last scan
  logic       pu_ready, pu_stall;

  assign pu_ready = (pu_wait == 6'd0);

  // lane operation of the procedure unit this cycle
  always_comb begin
    pu_op       = OP_NOP;
    pu_arg      = '0;
    mu_go       = 1'b0;
    mu_go_scan  = 1'b0;
    mu_go_kind  = 2'd0;
    mu_go_long  = 1'b0;
    mu_go_track = 1'b0;
    mu_go_quick = 1'b0;
    mu_go_first = 1'b0;
    mu_go_half  = half_width;
    if (pu_busy && mu == MU_IDLE)
      case (pu.proc)
        PR_SINGLE: begin
          pu_op  = pu.op;
          pu_arg = pu.arg;
        end
        PR_BISECT:
          case (pc)
            4'd0: begin pu_op = OP_LOAD; pu_arg = {6'd0, pu.load}; end
            4'd1, 4'd3, 4'd5, 4'd7:
              if (!(pc == 4'd5 && pu_i >= 7'(pu.nmid)) && !(pc == 4'd7 && (!pu.dither || pu_i >= 7'd6))) mu_go = 1'b1;
            4'd2: begin pu_op = OP_TAKELO; pu_arg = {5'd0, pu.load, 1'b0}; end
            // every lane steps by 2^(nmid-1) after both ends, then by half as much after each window
            4'd4: begin pu_op = OP_TAKEHI;  pu_arg = {2'b01, pu.nmid - 3'd1, pu.load, pu.zero_low}; end
            4'd6: begin
              pu_op  = OP_TAKEMID;
              pu_arg = {1'b0, pu_i + 7'd2 <= 7'(pu.nmid), 3'(7'(pu.nmid) - 7'd2 - pu_i), pu.load, pu.zero_low};
            end
            4'd8: begin pu_op = OP_DITHER; pu_arg = {5'd0, (pu_i >= 7'd2) ? 2'(pu_i - 7'd2) : 2'd0, pu_i >= 7'd2}; end
            4'd9: begin
              pu_op  = op_t'((pu.fin == FIN_VSAVE) ? OP_VSAVE : ((pu.fin == FIN_VCENTRE) ? OP_VCENTRE : OP_FREEZE));
              pu_arg = {4'd0, pu.fin == FIN_LOSAVE || pu.fin == FIN_LOMEAN, pu.fin == FIN_LOMEAN,
                        pu.fin == FIN_LOSAVE, 1'b0};
            end
            default: ;
          endcase
        PR_LAG:
          case (pc)
            4'd0: if (pu.arg[0]) pu_op = OP_LAGCLR;
            4'd1: if (pu_i < 7'd127) begin mu_go = 1'b1; mu_go_quick = 1'b1; end
            4'd2: begin pu_op = OP_LAGTAKE; pu_arg = {1'b0, pu_i}; end
            4'd3: if (pu_i < 7'd127) begin pu_op = OP_LAGSEEK; pu_arg = {1'b0, pu_i}; end
            4'd4: begin pu_op = OP_LAGCHECK; pu_arg = full_score >> 2; end
            default: ;
          endcase
        // arg[5:0] the half width of a local scan, bit 6 the long windows of a centre's scan, bit 7 the
        // windows of a re-centring window's scan
        PR_SCAN:
          if (pc == 4'd0) begin
            mu_go       = 1'b1;
            mu_go_scan  = 1'b1;
            mu_go_first = 1'b1;
            mu_go_long  = pu.arg[6];
            mu_go_track = pu.arg[7];
            mu_go_half  = pu.arg[5:0];
          end
        // ckofs from 0 by successive halving, each step after a whole scan: its range as a whole can span
        // more than a UI of skew, so its ends can't be compared
        PR_CKOFS:
          case (pc)
            4'd0: if (pu_i < CK_STEPS) begin
              mu_go       = 1'b1;
              mu_go_scan  = 1'b1;
              mu_go_first = (pu_i == 7'd0);
              mu_go_half  = 6'd0;
            end
            4'd1: begin pu_op = OP_CKSTEP; pu_arg = {4'd0, pu.arg[0], pu_i[2:0]}; end
            default: ;
          endcase
        PR_TOPSCAN:
          case (pc)
            4'd0: pu_op = OP_TOPCLR;
            4'd1: begin mu_go = 1'b1; mu_go_scan = 1'b1; mu_go_kind = 2'd1; mu_go_half = 6'd0; mu_go_first = 1'b1; end
            4'd2: ;     // the top's end has put ph at the top
            4'd3: begin mu_go = 1'b1; mu_go_scan = 1'b1; mu_go_kind = 2'd2; mu_go_half = EDGE_HALF; end
            default: ;
          endcase
        default: ;
      endcase
    // Nothing that reads or sets a code, nor a window, starts before the last write has settled.
    pu_stall = ((writes_code(pu_op) || mu_go) && !pu_ready) || (pu_op == OP_PHCENTRE && chain_wait != 6'd0);
    if (pu_stall) begin
      pu_op  = OP_NOP;
      pu_arg = '0;
      mu_go  = 1'b0;
    end
  end

  always_ff @(posedge clk)
    if (!rst_n) begin
      pu      <= '0;
      pu_busy <= 1'b0;
      pc      <= '0;
      pu_i    <= '0;
    end else if (pu_abort) pu_busy <= 1'b0;
    else if (!pu_busy) begin
      if (pu_go) begin
        pu      <= call;
        pu_busy <= 1'b1;
        pc      <= '0;
        pu_i    <= '0;
      end
    end else if (mu == MU_IDLE && !pu_stall)
      case (pu.proc)
        PR_SINGLE: pu_busy <= 1'b0;
        PR_BISECT:
          case (pc)
            4'd5: if (pu_i >= 7'(pu.nmid)) begin pc <= 4'd7; pu_i <= '0; end else pc <= 4'd6;
            4'd6: begin pu_i <= pu_i + 7'd1; pc <= 4'd5; end
            4'd7: if (!pu.dither || pu_i >= 7'd6) pc <= 4'd9; else pc <= 4'd8;
            4'd8: begin pu_i <= pu_i + 7'd1; pc <= 4'd7; end
            4'd9: pu_busy <= 1'b0;
            default: pc <= pc + 4'd1;
          endcase
        PR_LAG:
          case (pc)
            4'd1:
              if (pu_i < 7'd127) pc <= 4'd2;
              else if (pu.arg[1]) begin pc <= 4'd3; pu_i <= '0; end
              else pu_busy <= 1'b0;
            4'd2: begin pu_i <= pu_i + 7'd1; pc <= 4'd1; end
            4'd3: if (pu_i < 7'd127) pu_i <= pu_i + 7'd1; else pc <= 4'd4;
            4'd4: pu_busy <= 1'b0;
            default: pc <= pc + 4'd1;
          endcase
        PR_SCAN:
          if (pc == 4'd0) pc <= 4'd1;
          else pu_busy <= 1'b0;
        PR_TOPSCAN:
          if (pc == 4'd4) pu_busy <= 1'b0;
          else pc <= pc + 4'd1;
        PR_CKOFS:
          if (pc == 4'd0) begin
            if (pu_i >= CK_STEPS) pu_busy <= 1'b0;
            else pc <= 4'd1;
          end else begin
            pu_i <= pu_i + 7'd1;
            pc   <= 4'd0;
          end
        default: pu_busy <= 1'b0;
      endcase

  // a search that ends here has put its codes where they belong
  logic search_end;
  always_comb
    case (pu.proc)
      PR_BISECT:  search_end = (pc == 4'd9);
      PR_SCAN:    search_end = (pc != 4'd0);
      PR_TOPSCAN: search_end = (pc == 4'd4);
      PR_CKOFS:   search_end = (pc == 4'd0 && pu_i >= CK_STEPS);
      default:    search_end = 1'b0;
    endcase

  // RESTORES AFTER A STOPPED SEARCH
  // A search stopped by a mode change, the partner's reset, a restart or a failure first puts back the
  // code that it started from: ph from its first scan, and the searched knob from the engine's v0.
  logic       v0_live, ph_live, restore_v0, restore_ph, restore_go;
  knob_t      v0_knob;
  op_t        restore_op;

  always_comb begin
    restore_op = OP_NOP;
    if (!pu_busy && mu == MU_IDLE && pu_ready) begin
      if (restore_ph)      restore_op = OP_SCANBACK;
      else if (restore_v0) restore_op = OP_RESTORE;
    end
  end
  assign restore_go = restore_ph || restore_v0;

  always_ff @(posedge clk)
    if (!rst_n) begin
      v0_live    <= 1'b0;
      ph_live    <= 1'b0;
      v0_knob    <= K_OFS;
      restore_v0 <= 1'b0;
      restore_ph <= 1'b0;
    end else begin
      if (restore_op == OP_SCANBACK) restore_ph <= 1'b0;
      if (restore_op == OP_RESTORE)  restore_v0 <= 1'b0;
      if (pu_op == OP_LOAD || pu_op == OP_CKJUMP || (pu_op == OP_CKSTEP && pu_arg[3:0] == 4'd0)) begin
        v0_live <= 1'b1;
        v0_knob <= pu.knob;
      end
      if (mu == MU_SCLR && mu_first) ph_live <= 1'b1;
      if (pu_abort) begin
        restore_v0 <= restore_v0 || v0_live || pu_op == OP_LOAD || pu_op == OP_CKJUMP
                      || (pu_op == OP_CKSTEP && pu_arg[3:0] == 4'd0);
        restore_ph <= restore_ph || ph_live || (mu == MU_SCLR && mu_first);
        v0_live    <= 1'b0;
        ph_live    <= 1'b0;
      end else if (pu_busy && mu == MU_IDLE && !pu_stall && search_end) begin
        v0_live <= 1'b0;
        ph_live <= 1'b0;
      end
    end

  // THE SHARED UI AND EYE WIDTH
  // The last UI and whole eye width that any lane measured, from the reference chain's end; an end that
  // holds none leaves the last ones known. They go to every lane with the centre's operation.
  logic [5:0] ui_shared, width_shared, ui_next, width_next;
  logic       ui_shared_valid, width_shared_valid, ui_next_valid, width_next_valid;

  assign ui_next          = ref_end[13] ? ref_end[12:7] : ui_shared;
  assign ui_next_valid    = ref_end[13] || ui_shared_valid;
  assign width_next       = ref_end[6] ? ref_end[5:0] : width_shared;
  assign width_next_valid = ref_end[6] || width_shared_valid;

  always_ff @(posedge clk)
    if (!rst_n) begin
      ui_shared          <= '0;
      ui_shared_valid    <= 1'b0;
      width_shared       <= '0;
      width_shared_valid <= 1'b0;
    end else if (op == OP_PHCENTRE) begin
      ui_shared          <= ui_next;
      ui_shared_valid    <= ui_next_valid;
      width_shared       <= width_next;
      width_shared_valid <= width_next_valid;
    end

  always_ff @(posedge clk)
    if (!rst_n)                 chain_wait <= '0;
    else if (op == OP_SCANEND)  chain_wait <= 6'(CHAIN_LAG);
    else if (chain_wait != '0)  chain_wait <= chain_wait - 6'd1;

  // LANE OPERATION OUTPUTS
  always_comb begin
    op      = pu_op;
    arg     = pu_arg;
    arg2    = {width_next_valid, width_next};
    if (pu_op == OP_PHCENTRE)   arg = {ui_next_valid, ui_next, pu_arg[0]};
    else if (scan_step_op(pu_op)) arg[4] = ckofs_pol;
    knob    = pu.knob;
    meas    = pu.meas;
    acc_clr = (mu == MU_SETTLE);
    acc_en  = (mu == MU_WIN);
    case (mu)
      MU_SCLR:  begin op = OP_SCANCLR; arg = {mu_first, mu_kind != 2'd0, mu_half}; knob = K_PH; end
      MU_SSET:  begin op = OP_SCANSET; arg = {1'b0, mu_i};    knob = K_PH; end
      MU_STAKE: begin
        op   = op_t'((mu_kind == 2'd1) ? OP_TOPTAKE : ((mu_kind == 2'd2) ? OP_EDGETAKE : OP_SCANTAKE));
        arg  = full_score >> 4;      // the top's tolerance
        knob = K_PH;
      end
      MU_SEND: begin
        op   = op_t'((mu_kind == 2'd1) ? OP_TOPEND : ((mu_kind == 2'd2) ? OP_EDGEEND : OP_SCANEND));
        knob = K_PH;
      end
      default: ;
    endcase
    if (!pu_busy) begin
      op   = restore_op;
      knob = knob_t'((restore_op == OP_RESTORE) ? v0_knob : K_PH);
      arg  = '0;
    end
    if (state == S_CHECK && check_phase == 2'd1) op = OP_CNTCLR;
  end

  // A stopped window may still be adding its last word in the lanes, so a restore waits as after a code.
  always_ff @(posedge clk)
    if (!rst_n)                              pu_wait <= '0;
    else if (pu_go || writes_code(op) || (mu_abort && mu != MU_IDLE)) pu_wait <= 6'(LOCAL_LAG);
    else if (!pu_ready)                      pu_wait <= pu_wait - 6'd1;

  // ======================================================================
  // STEP PROGRAMS
  // ======================================================================

  function automatic call_t single(input op_t o, input knob_t k, input logic [7:0] a, input logic l);
    call_t c;
    c = '0;
    c.proc = PR_SINGLE;
    c.op   = o;
    c.knob = k;
    c.arg  = a;
    c.last = l;
    return c;
  endfunction

  function automatic call_t bisect(input knob_t k, input meas_t m, input logic [2:0] n,
                                   input logic [1:0] ld, input logic [2:0] f, input logic l);
    call_t c;
    c = '0;
    c.zero_low = (f == FIN_LOMEAN);
    c.proc   = PR_BISECT;
    c.knob   = k;
    c.meas   = m;
    c.nmid   = n;
    c.load   = ld;
    c.fin    = f;
    c.dither = (f == FIN_FREEZE);
    c.last   = l;
    return c;
  endfunction

  function automatic call_t proc_call(input logic [2:0] p, input meas_t m, input logic [7:0] a, input logic l);
    call_t c;
    c = '0;
    c.proc = p;
    c.knob = K_PH;
    c.meas = m;
    c.arg  = a;
    c.last = l;
    return c;
  endfunction

  always_comb begin
    call = single(OP_CLRFAIL, K_PH, 8'd0, 1'b0);
    case (state)
      // ofsdac goes to the middle of the codes where the summed balance is zero, trims at mid: it is zero
      // wherever one slicer decides all ones and the other all zeros. Coarse trims follow, so that both
      // slicers see the echo; the fine step at the final eg starts again from trims at mid.
      S_COARSE:
        case (sub)
          4'd1:    call = single(OP_PRESET, K_EG, 8'd16, 1'b0);
          4'd2:    call = single(OP_PRESET, K_TRIME, 8'd0, 1'b0);
          4'd3:    call = single(OP_PRESET, K_TRIMO, 8'd0, 1'b0);
          4'd4:    call = bisect(K_OFS, M_BAL, 3'd7, 2'd0, FIN_LOSAVE, 1'b0);
          4'd5:    call = bisect(K_OFS, M_BAL, 3'd7, 2'd0, FIN_LOMEAN, 1'b0);
          4'd6:    call = bisect(K_TRIME, M_BALE, 3'd5, 2'd0, FIN_FREEZE, 1'b0);
          4'd7:    call = bisect(K_TRIMO, M_BALO, 3'd5, 2'd0, FIN_FREEZE, 1'b1);
          default: ;
        endcase
      // every lag at two sampling phases about half a UI apart, so that one of them meets the echo's top
      S_LAG:
        case (sub)
          4'd1:    call = single(OP_PRESET, K_EG, 8'd0, 1'b0);
          4'd2:    call = single(OP_PRESET, K_PH, 8'd16, 1'b0);
          4'd3:    call = proc_call(PR_LAG, M_TOP, 8'd1, 1'b0);
          4'd4:    call = single(OP_PRESET, K_PH, 8'd48, 1'b0);
          4'd5:    call = proc_call(PR_LAG, M_TOP, 8'd2, 1'b1);
          default: ;
        endcase
      S_ECHOPH:
        case (sub)
          4'd1:    call = proc_call(PR_TOPSCAN, M_TOP, 8'd0, 1'b0);
          4'd2:    call = single(OP_PHTOP, K_PH, 8'd0, 1'b1);
          default: ;
        endcase
      // eg and rc each go to the middle of the codes where the window sums to zero: two searches
      S_EG:
        case (sub)
          4'd1:    call = bisect(K_EG, M_TOP, 3'd5, 2'd0, FIN_LOSAVE, 1'b0);
          4'd2:    call = bisect(K_EG, M_TOP, 3'd5, 2'd0, FIN_LOMEAN, 1'b0);
          4'd3:    call = single(OP_PHEDGE, K_PH, 8'd0, 1'b1);
          default: ;
        endcase
      S_RC:
        case (sub)
          4'd1:    call = bisect(K_RC, M_EDGE, 3'd3, 2'd0, FIN_LOSAVE, 1'b0);
          4'd2:    call = bisect(K_RC, M_EDGE, 3'd3, 2'd0, FIN_LOMEAN, 1'b1);
          default: ;
        endcase
      S_FINE:
        case (sub)
          4'd1:    call = single(OP_PRESET, K_TRIME, 8'd0, 1'b0);
          4'd2:    call = single(OP_PRESET, K_TRIMO, 8'd0, 1'b0);
          4'd3:    call = bisect(K_OFS, M_BAL, 3'd7, 2'd0, FIN_LOSAVE, 1'b0);
          4'd4:    call = bisect(K_OFS, M_BAL, 3'd7, 2'd0, FIN_LOMEAN, 1'b1);
          default: ;
        endcase
      S_TRIME:
        if (sub == 4'd1) call = bisect(K_TRIME, M_BALE, 3'd5, 2'd0, FIN_FREEZE, 1'b1);
      S_TRIMO:
        if (sub == 4'd1) call = bisect(K_TRIMO, M_BALO, 3'd5, 2'd0, FIN_FREEZE, 1'b1);
      S_PHSCAN:
        case (sub)
          4'd1:    call = single(OP_SLIPCLR, K_PH, 8'd0, 1'b0);
          4'd2:    call = proc_call(PR_SCAN, M_ERR, 8'd0, 1'b1);
          default: ;
        endcase
      S_CKOFS:
        case (sub)
          4'd1:    call = single(OP_PRESET, K_CKOFS, 8'd0, 1'b0);
          4'd2: begin
            call      = proc_call(PR_CKOFS, M_SKEW, 8'd0, 1'b1);
            call.knob = K_CKOFS;
          end
          default: ;
        endcase
      // lanes whose odd slicer samples a UI from the even one: ckofs 32 codes on, searched again
      S_CKFIX:
        case (sub)
          4'd1:    call = single(OP_CKJUMP, K_CKOFS, 8'd0, 1'b0);
          4'd2: begin
            call      = proc_call(PR_CKOFS, M_SKEW, 8'd1, 1'b1);
            call.knob = K_CKOFS;
          end
          default: ;
        endcase
      S_CENTRE:
        case (sub)
          4'd1:    call = proc_call(PR_SCAN, M_ERR, 8'h40, 1'b0);
          4'd2:    call = single(OP_PHCENTRE, K_PH, 8'd0, 1'b1);
          default: ;
        endcase
      S_WINDOW:
        case (sub)
          4'd1:    call = proc_call(PR_SCAN, M_ERR, {2'b10, half_width}, 1'b0);
          4'd2:    call = single(OP_PHCENTRE, K_PH, 8'd1, 1'b0);
          4'd3:    call = single(OP_CKTRACK, K_CKOFS, 8'd0, 1'b0);
          4'd4:    call = bisect(K_OFS, M_ERR, 3'd7, 2'd1, FIN_VSAVE, 1'b0);
          4'd5:    call = bisect(K_OFS, M_ERR, 3'd7, 2'd2, FIN_VCENTRE, 1'b1);
          default: ;
        endcase
      default: ;
    endcase
  end

  // ======================================================================
  // STEPS
  // ======================================================================
  logic        issued, run_program, program_done;
  logic [15:0] timer;
  logic [15:0] limit;
  logic [15:0] interval_timer;
  logic [5:0]  guard;
  logic        armed;
  logic [11:0] check_count;
  logic        ofs_valid, echo_valid, skew_valid, skew_fixed;
  logic        partner_joined;
  logic [15:0] failing;
  logic        needs_own;
  logic [7:0]  flags;

  assign failing   = lane_fail & lane_en;
  assign needs_own = (receives && !ofs_valid) || (mode_q == MODE_DUPLEX && !echo_valid);

  // own quiet-end steps, the phase steps and the windows run programs
  always_comb
    case (state)
      S_COARSE, S_LAG, S_ECHOPH, S_EG, S_RC, S_FINE, S_TRIME, S_TRIMO,
      S_CKOFS, S_CENTRE, S_CKFIX: run_program = 1'b1;
      S_PHSCAN, S_WINDOW: run_program = armed;
      default:            run_program = 1'b0;
    endcase

  assign pu_go        = run_program && !issued && !pu_busy && !restore_go;
  // A step ends only once every lane's status has settled after its last operation or window.
  logic [5:0] settled;

  always_ff @(posedge clk)
    if (!rst_n || op != OP_NOP || mu != MU_IDLE) settled <= '0;
    else if (settled != 6'h3f)                   settled <= settled + 6'd1;

  assign program_done = run_program && issued && !pu_busy && pu.last && pu_ready && !restore_go
                        && settled >= 6'(STATUS_LAG);

  // time-outs: the handshakes wait for the partner's longest steps, every other step for its own
  always_comb
    case (state)
      S_SYNC, S_REQ, S_SERVE, S_PASS, S_WINDOW: limit = {2'b00, ack_limit, 6'b111111};
      S_PHSCAN: limit = armed ? {2'b00, step_limit, 6'b111111} : {2'b00, ack_limit, 6'b111111};
      default:  limit = {2'b00, step_limit, 6'b111111};
    endcase

  function automatic logic [3:0] first_lane(input logic [15:0] m);
    logic [3:0] f;
    f = '0;
    for (int i = 15; i >= 0; i--) if (m[i]) f = 4'(i);
    return f;
  endfunction

  function automatic cause_t step_cause(input state_t s);
    case (s)
      S_COARSE: return C_COARSE_END;
      S_LAG:    return C_LAG_NONE;
      S_ECHOPH: return C_ECHOPH_NONE;
      S_EG:     return C_EG_END;
      S_RC:     return C_RC_END;
      S_FINE:   return C_FINE_END;
      S_TRIME:  return C_TRIME_END;
      S_TRIMO:  return C_TRIMO_END;
      S_CKOFS, S_CKFIX: return C_CKOFS_END;
      S_WINDOW: return C_RECENTRE;
      default:  return C_PHASE_NONE;
    endcase
  endfunction

  function automatic cause_t timeout_cause(input state_t s, input logic a);
    case (s)
      S_ZCAL:   return C_ZCAL_TIME;
      S_SYNC:   return C_SYNC_TIME;
      S_REQ:    return C_ACK_TIME;
      S_SERVE:  return C_SERVE_TIME;
      S_PHSCAN: return cause_t'(a ? C_STEP_TIME : C_BARRIER_TIME);
      S_CHECK:  return C_PRBS;
      S_PASS:   return C_PASS_TIME;
      S_WINDOW: return C_WINDOW_TIME;
      default:  return C_STEP_TIME;
    endcase
  endfunction

  logic       own_cal, after_barrier, restart, go_fail, partner_stopped;
  cause_t     fail_cause;
  logic [15:0] fail_lanes;
  logic       mode_change;

  assign own_cal       = (state >= S_COARSE && state <= S_TRIMO);
  assign after_barrier = (state >= S_PHSCAN && state <= S_WINDOW);
  assign mode_change   = (mode != mode_q) && state != S_IDLE && state != S_FAIL;
  assign restart       = mode_change
                      || (own_cal && !partner[SB_ACK])
                      || (after_barrier && !partner[SB_DONE])
                      || ((state == S_READY || state == S_WINDOW) && !partner[SB_PASS]);

  // A partner that stops sending PRBS7 during this end's check, or before it has passed its own, fails
  // this end with cause PARTNER and no lane, and so does its FAIL flag: the errors that its silence makes
  // here reach the checkers before its flags do, so a PRBS verdict waits GUARD cycles for them.
  assign partner_stopped = receives && (state == S_CHECK || state == S_PASS) && partner[SB_DONE]
                           && !partner[SB_SEND] && !partner[SB_PASS];

  // failures of this cycle
  always_comb begin
    go_fail    = 1'b0;
    fail_cause = C_NONE;
    fail_lanes = '0;
    if (state != S_IDLE && state != S_FAIL && (partner[SB_FAIL] || partner_stopped)) begin
      go_fail    = 1'b1;
      fail_cause = C_PARTNER;
    end else if (state != S_IDLE && state != S_FAIL && state != S_READY && timer >= limit) begin
      go_fail    = 1'b1;
      fail_cause = timeout_cause(state, armed);
      if (state == S_CHECK) fail_lanes = lane_en & ~lane_locked;
    end else if (state == S_ZCAL && zcal_fail) begin
      go_fail    = 1'b1;
      fail_cause = C_ZCAL_END;
    end else if (program_done && failing != '0) begin
      go_fail    = 1'b1;
      fail_cause = step_cause(state);
      fail_lanes = failing;
    end else if (state == S_CHECK && check_phase == 2'd3 && check_count == 12'd0
                 && (lane_en & ~(lane_clean & lane_locked)) != '0) begin
      go_fail    = 1'b1;
      fail_cause = C_PRBS;
      fail_lanes = lane_en & ~(lane_clean & lane_locked);
    end
  end

  assign pu_abort = restart || go_fail || start;
  assign mu_abort = pu_abort;

  // next state after the first barrier
  state_t after_first;
  assign after_first = state_t'(receives ? S_PHSCAN : S_PASS);

  always_ff @(posedge clk)
    if (!rst_n) begin
      state          <= S_IDLE;
      sub            <= '0;
      issued         <= 1'b0;
      timer          <= '0;
      interval_timer <= '0;
      guard          <= '0;
      armed          <= 1'b0;
      check_phase    <= '0;
      check_count    <= '0;
      mode_q         <= MODE_DUPLEX;
      ofs_valid      <= 1'b0;
      skew_valid     <= 1'b0;
      skew_fixed     <= 1'b0;
      echo_valid     <= 1'b0;
      partner_joined <= 1'b0;
      flags          <= '0;
      cause          <= C_NONE;
      cause_lane     <= '0;
      fail_mask      <= '0;
      steps          <= '0;
      cycles         <= '0;
      windows        <= '0;
      restarts       <= '0;
      zcal_start     <= 1'b0;
    end else begin
      zcal_start <= 1'b0;
      timer      <= (timer == 16'hffff) ? timer : timer + 16'd1;
      if (state != S_IDLE && state != S_READY && state != S_WINDOW && state != S_FAIL && cycles != 16'hffff)
        cycles <= cycles + 16'd1;

      // programs advance one call at a time
      if (pu_go) issued <= 1'b1;
      else if (run_program && issued && !pu_busy && pu_ready && !pu.last) begin
        issued <= 1'b0;
        sub    <= sub + 4'd1;
      end else if (program_done) issued <= 1'b0;

      if (start) begin
        mode_q     <= mode;
        ofs_valid  <= 1'b0;
        skew_valid <= 1'b0;
        echo_valid <= 1'b0;
        flags      <= '0;
        cause      <= C_NONE;
        cause_lane <= '0;
        fail_mask  <= '0;
        steps      <= '0;
        cycles     <= '0;
        windows    <= '0;
        restarts   <= '0;
        zcal_start <= 1'b1;
        timer      <= '0;
        state      <= S_ZCAL;
      end else if (go_fail) begin
        flags      <= 8'd1 << SB_FAIL;
        cause      <= fail_cause;
        cause_lane <= first_lane(fail_lanes);
        fail_mask  <= fail_lanes;
        state      <= S_FAIL;
      end else if (restart) begin
        if (mode_change) begin
          mode_q <= mode;
          cycles <= '0;
        end else if (restarts != 8'hff) restarts <= restarts + 8'd1;
        flags  <= '0;
        steps  <= '0;
        sub    <= '0;
        issued <= 1'b0;
        timer  <= '0;
        state  <= S_SYNC;
      end else begin
        if (state == S_IDLE || state == S_FAIL) mode_q <= mode;

        case (state)
          S_ZCAL:
            if (!zcal_busy && !zcal_start) begin
              steps[0] <= 1'b1;
              timer    <= '0;
              state    <= S_SYNC;
            end

          // A partner still in an old round drops its flags within a few cycles of ours, since it restarts
          // when our DONE falls. One that waits in SERVE keeps DONE up for good (its quiet-end steps are
          // done, and a reset of this end does not touch them), so after SYNC_SETTLE cycles DONE alone is
          // taken as a partner that serves.
          S_SYNC:
            if (!partner[SB_PASS] && !partner[SB_WIN] && (!partner[SB_DONE] || timer >= SYNC_SETTLE)) begin
              timer <= '0;
              sub   <= '0;
              if (!leader)        state <= S_SERVE;
              else if (needs_own) state <= S_REQ;
              else begin
                flags[SB_DONE] <= 1'b1;
                state          <= S_SERVE;
              end
            end

          S_REQ: begin
            flags[SB_REQ] <= 1'b1;
            if (flags[SB_REQ] && partner[SB_ACK]) begin
              timer    <= '0;
              sub      <= '0;
              steps[1] <= 1'b1;
              state    <= S_COARSE;
            end
          end

          S_SERVE: begin
            flags[SB_ACK] <= partner[SB_REQ];
            if (partner[SB_DONE] && !partner[SB_REQ]) begin
              flags[SB_ACK] <= 1'b0;
              timer         <= '0;
              sub           <= '0;
              armed         <= 1'b0;
              guard         <= '0;
              if (flags[SB_DONE]) begin
                flags[SB_SEND] <= transmits;
                flags[SB_PASS] <= !receives;
                state          <= after_first;
              end else if (needs_own) state <= S_REQ;
              else begin
                flags[SB_DONE] <= 1'b1;
                flags[SB_SEND] <= transmits;
                flags[SB_PASS] <= !receives;
                state          <= after_first;
              end
            end
          end

          S_COARSE, S_LAG, S_ECHOPH, S_EG, S_RC, S_FINE, S_TRIME, S_TRIMO:
            if (program_done) begin
              timer <= '0;
              sub   <= '0;
              case (state)
                S_COARSE: state <= state_t'((mode_q == MODE_DUPLEX) ? S_LAG : S_FINE);
                S_LAG:    begin state <= S_ECHOPH; steps[2] <= 1'b1; end
                S_ECHOPH: state <= S_EG;
                S_EG:     state <= S_RC;
                S_RC:     state <= S_FINE;
                S_FINE:   begin state <= S_TRIME; steps[3] <= 1'b1; end
                S_TRIME:  begin state <= S_TRIMO; steps[3] <= 1'b1; end
                default: begin
                  ofs_valid      <= 1'b1;
                  echo_valid     <= echo_valid || (mode_q == MODE_DUPLEX);
                  flags[SB_REQ]  <= 1'b0;
                  flags[SB_DONE] <= 1'b1;
                  state          <= S_SERVE;
                end
              endcase
            end

          // ckofs holds its trim through mode changes, so then only ph is centred again
          S_PHSCAN: begin
            if (!armed && partner[SB_SEND]) begin
              guard <= guard + 6'd1;
              if (guard == GUARD) begin
                armed    <= !skew_valid;
                timer    <= '0;
                steps[4] <= 1'b1;
                if (skew_valid) state <= S_CENTRE;
              end
            end
            if (program_done) begin
              timer <= '0;
              sub   <= '0;
              state <= S_CKOFS;
            end
          end

          S_CKOFS:
            if (program_done) begin
              timer      <= '0;
              sub        <= '0;
              skew_valid <= 1'b1;
              skew_fixed <= 1'b0;
              state      <= S_CENTRE;
            end

          S_CENTRE:
            if (program_done) begin
              timer       <= '0;
              sub         <= '0;
              check_phase <= '0;
              if ((lane_misplaced & lane_en) != '0 && !skew_fixed) begin
                skew_fixed <= 1'b1;
                state      <= S_CKFIX;
              end else begin
                steps[5] <= 1'b1;
                state    <= S_CHECK;
              end
            end

          S_CKFIX:
            if (program_done) begin
              timer <= '0;
              sub   <= '0;
              state <= S_CENTRE;
            end

          S_CHECK:
            case (check_phase)
              // a lane that has not locked within 64 cycles is counted, and fails the check
              2'd0: if ((lane_en & ~lane_locked) == '0 || timer >= 16'd64) check_phase <= 2'd1;
              2'd1: begin
                check_count <= {check_words, 4'd0} + 12'd2 + 12'(CHECK_TAIL);
                check_phase <= 2'd2;
              end
              // the last cycles count nothing: a lane's error count lags the count
              2'd2:
                if (check_count == 12'd0) begin
                  check_count <= 12'(GUARD);
                  check_phase <= 2'd3;
                end else check_count <= check_count - 12'd1;
              default:
                if ((lane_en & ~(lane_clean & lane_locked)) == '0) begin
                  flags[SB_PASS] <= 1'b1;
                  timer          <= '0;
                  state          <= S_PASS;
                end else if (check_count != 12'd0) check_count <= check_count - 12'd1;
            endcase

          S_PASS:
            if (partner[SB_PASS]) begin
              interval_timer <= '0;
              state          <= S_READY;
            end

          S_READY: begin
            flags[SB_SEND] <= 1'b0;
            interval_timer <= (interval_timer == 16'hffff) ? interval_timer : interval_timer + 16'd1;
            if ((recentre_en && receives && interval_timer >= {2'b00, interval, 6'd0})
                || (partner[SB_WIN] && !partner_win_q)) begin
              flags[SB_WIN]  <= 1'b1;
              flags[SB_SEND] <= transmits;
              flags[SB_BUSY] <= recentre_en && receives;
              partner_joined <= 1'b0;
              armed          <= 1'b0;
              guard          <= '0;
              sub            <= '0;
              issued         <= 1'b0;
              timer          <= '0;
              state          <= S_WINDOW;
            end
          end

          S_WINDOW: begin
            if (partner[SB_WIN]) partner_joined <= 1'b1;
            if (flags[SB_BUSY] && !armed && partner[SB_SEND]) begin
              guard <= guard + 6'd1;
              if (guard == GUARD) armed <= 1'b1;
            end
            if (program_done) begin
              flags[SB_BUSY] <= 1'b0;
              steps[6]       <= 1'b1;
              armed          <= 1'b0;
            end
            if (!flags[SB_BUSY] && partner_joined && !partner[SB_BUSY]) begin
              flags[SB_WIN]  <= 1'b0;
              flags[SB_SEND] <= 1'b0;
              interval_timer <= '0;
              windows        <= (windows == 16'hffff) ? windows : windows + 16'd1;
              state          <= S_READY;
            end
          end

          default: ;
        endcase
      end
    end

  // OUTPUTS
  assign sb_out  = flags;
  assign sb_sync = partner;
  assign ck_en  = (state != S_IDLE);
  assign count  = (state == S_CHECK && check_phase == 2'd2 && check_count > 12'd2 + 12'(CHECK_TAIL));

  always_comb
    case (state)
      S_LAG, S_ECHOPH, S_EG, S_RC: tx_sel = 2'd1;
      S_PHSCAN, S_CKOFS, S_CENTRE, S_CKFIX, S_CHECK, S_PASS, S_WINDOW: tx_sel = transmits ? 2'd1 : 2'd0;
      S_READY: tx_sel = transmits ? 2'd2 : 2'd0;
      default: tx_sel = 2'd0;
    endcase

  assign tx_ready = (state == S_READY) && transmits;
  assign rx_valid = (state == S_READY) && receives && !partner[SB_SEND];

endmodule
