// Shared types, codes and lags of the Dael bring-up logic.
package dael_pkg;

  localparam int LANES = 16;

  // The even slicer's bits of a received word, bit 2j of each pair
  localparam logic [15:0] EVEN_BITS = 16'h5555;

  // KNOBS OF A LANE
  typedef enum logic [2:0] {
    K_OFS, K_TRIME, K_TRIMO, K_EG, K_RC, K_CKOFS, K_PH
  } knob_t;

  // WHAT A WINDOW ACCUMULATES
  typedef enum logic [2:0] {
    M_BAL,     // ones less zeros, both slicers
    M_BALE,    // even slicer alone
    M_BALO,    // odd slicer alone
    M_TOP,     // agreement with the own bits at the echo lag
    M_EDGE,    // decision times own transition at the echo edge
    M_ERR,     // words with a PRBS7 error, either slicer
    M_SKEW     // odd centre after even centre, from the last phase scan
  } meas_t;

  // LANE OPERATIONS, ONE A CYCLE, TAKEN BY EVERY LANE IN THE SAME CYCLE
  typedef enum logic [5:0] {
    OP_NOP,
    OP_CLRFAIL,
    OP_PRESET,     // knob <- arg, no search
    OP_LAGCLR,
    OP_LAGTAKE,    // arg: the lag under test
    OP_LAGSEEK,    // arg: the lag the reference now runs at
    OP_LAGCHECK,   // arg: least score
    OP_TOPCLR,
    OP_TOPTAKE,    // arg: the top's tolerance
    OP_TOPEND,     // ph <- the middle of the top
    OP_PHTOP,      // ph <- the top again, where the edge's scan started
    OP_PHEDGE,
    OP_SCANCLR,    // arg[5:0] 0 whole range, else half width of a local scan; bit 7 keeps ph to put back
    OP_SCANSET,    // arg: scan index
    OP_SCANTAKE,
    OP_SCANEND,
    OP_CNTCLR,
    OP_SLIPCLR,
    OP_EDGETAKE,
    OP_EDGEEND,
    OP_SCANBACK,   // ph <- the code kept at the first scan of a stopped search
    OP_LOAD,       // arg 0 whole range, 1 from the code up, 2 from the code down
    OP_TAKELO,
    OP_TAKEHI,     // arg[0]: a zero sum sides with the low end; arg[2:1]: the load
    OP_TAKEMID,    // arg[0] as for OP_TAKEHI
    OP_DITHER,     // arg[0] adds the new code to the mean
    OP_FREEZE,     // arg bit 1 saves the code, 2 takes the middle with the saved, 3 the low end of the search
    OP_VSAVE,      // keep the upper edge, restore the code
    OP_VCENTRE,
    OP_PHCENTRE,   // arg[0] lets ph wrap by one UI, arg[7:1] the shared UI; arg2 the shared eye width
    OP_CKTRACK,    // arg[4]: the ckofs polarity, as for the two below
    OP_CKSTEP,     // arg[2:0]: halvings of a step of 16, bit 3 the second search
    OP_CKJUMP,     // a lane with no error-free word moves ckofs 32 codes on
    OP_RESTORE     // the knob goes back to the code that its search started from
  } op_t;

  // operations after which a lane's code may have moved
  function automatic logic writes_code(input op_t o);
    case (o)
      OP_PRESET, OP_TOPEND, OP_PHTOP, OP_PHEDGE, OP_SCANSET, OP_SCANEND, OP_SCANBACK, OP_LOAD, OP_TAKELO, OP_TAKEHI,
      OP_TAKEMID, OP_DITHER, OP_FREEZE, OP_VSAVE, OP_VCENTRE, OP_PHCENTRE, OP_CKTRACK, OP_CKSTEP, OP_CKJUMP,
      OP_RESTORE: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // operations that every lane carries out once a scan, on its own last scan
  function automatic logic scan_step_op(input op_t o);
    return o == OP_PHCENTRE || o == OP_CKSTEP || o == OP_CKJUMP || o == OP_CKTRACK;
  endfunction

  // LANE TIMING, IN CYCLES FROM THE SEQUENCER'S OUTPUT
  // Every lane registers the broadcast, acts on it in the next cycle and holds the new code a cycle after
  // that. Its window counters take the strobes through the same register.
  localparam int LOCAL_LAG  = 4;   // after an operation that writes a code, before the next one or a window
  localparam int CHAIN_LAG  = LANES + 4;   // after a scan's end, before the reference chain's end holds
                                           //  what every lane took from that scan
  localparam int WINDOW_LAG = 3;   // after a window's last word, before acc and its flags are read
  localparam int STATUS_LAG = 6;   // until every lane's fail, lock and error status has reached seq

  // READ-BACK CHAIN
  // A read loads every lane's field into its chain register, and the chain then moves one lane a cycle
  // towards the register block, which takes lane l's value READ_LAG - l cycles after its load strobe.
  localparam int READ_LAG = LANES + 2;

  // SEQUENCER STATES (STATUS[4:0])
  typedef enum logic [4:0] {
    S_IDLE, S_ZCAL, S_SYNC, S_REQ, S_SERVE, S_COARSE, S_LAG, S_ECHOPH, S_EG, S_RC, S_FINE, S_TRIME, S_TRIMO,
    S_PHSCAN, S_CKOFS, S_CENTRE, S_CKFIX, S_CHECK, S_PASS, S_READY, S_WINDOW, S_FAIL
  } state_t;

  // CAUSES (CAUSE[4:0])
  typedef enum logic [4:0] {
    C_NONE, C_ZCAL_END, C_ZCAL_TIME, C_SYNC_TIME, C_ACK_TIME, C_SERVE_TIME, C_COARSE_END, C_LAG_NONE,
    C_ECHOPH_NONE, C_EG_END, C_RC_END, C_FINE_END, C_TRIME_END, C_TRIMO_END, C_BARRIER_TIME, C_PHASE_NONE,
    C_CKOFS_END, C_PRBS, C_PASS_TIME, C_WINDOW_TIME, C_RECENTRE, C_PARTNER, C_STEP_TIME
  } cause_t;

  // SIDEBAND FLAGS, ONE WIRE EACH WAY A FLAG
  localparam int SB_REQ  = 0;  // asks the partner to hold mid
  localparam int SB_ACK  = 1;  // holds mid for the partner
  localparam int SB_DONE = 2;  // quiet-end steps done (first barrier)
  localparam int SB_SEND = 3;  // sends PRBS7
  localparam int SB_PASS = 4;  // PRBS check passed (second barrier)
  localparam int SB_WIN  = 5;  // in a re-centring window
  localparam int SB_BUSY = 6;  // re-centring not finished
  localparam int SB_FAIL = 7;

  // MODES
  localparam logic [1:0] MODE_DUPLEX = 2'd0;
  localparam logic [1:0] MODE_TX     = 2'd1;
  localparam logic [1:0] MODE_RX     = 2'd2;

endpackage
