// Shared codes, widths and PRBS7 helpers of the Dael bring-up logic.
package dael_pkg;

  localparam int LANES = 16;

  // KNOBS OF A LANE
  localparam logic [2:0] K_OFS   = 3'd0;
  localparam logic [2:0] K_TRIME = 3'd1;
  localparam logic [2:0] K_TRIMO = 3'd2;
  localparam logic [2:0] K_EG    = 3'd3;
  localparam logic [2:0] K_RC    = 3'd4;
  localparam logic [2:0] K_CKOFS = 3'd5;
  localparam logic [2:0] K_PH    = 3'd6;

  // WHAT A WINDOW ACCUMULATES
  localparam logic [2:0] M_BAL   = 3'd0;  // ones less zeros, both slicers
  localparam logic [2:0] M_BALE  = 3'd1;  // even slicer alone
  localparam logic [2:0] M_BALO  = 3'd2;  // odd slicer alone
  localparam logic [2:0] M_TOP   = 3'd3;  // agreement with the own bits at the echo lag
  localparam logic [2:0] M_EDGE  = 3'd4;  // decision times own transition at the echo edge
  localparam logic [2:0] M_ERR   = 3'd5;  // words with a PRBS7 error, either slicer
  localparam logic [2:0] M_SKEW  = 3'd6;  // odd centre before even centre, from the last phase scan

  // LANE OPERATIONS, ONE A CYCLE, BROADCAST BY THE SEQUENCER
  localparam logic [4:0] OP_NOP       = 5'd0;
  localparam logic [4:0] OP_CLRFAIL   = 5'd1;
  localparam logic [4:0] OP_PRESET    = 5'd2;   // knob <- arg, no search
  localparam logic [4:0] OP_LOAD      = 5'd3;   // arg 0 whole range, 1 from the code up, 2 from the code down
  localparam logic [4:0] OP_TAKELO    = 5'd4;
  localparam logic [4:0] OP_TAKEHI    = 5'd5;   // arg 1: a zero sum sides with the low end
  localparam logic [4:0] OP_TAKEMID   = 5'd6;
  localparam logic [4:0] OP_DITHER    = 5'd7;   // arg 1 adds the new code to the mean
  localparam logic [4:0] OP_FREEZE    = 5'd8;   // arg 2 saves the code, 4 takes the middle with the saved,
                                                //  8 takes the low end of the search, not the dithers
  localparam logic [4:0] OP_VSAVE     = 5'd9;   // keep the upper edge, restore the code
  localparam logic [4:0] OP_VCENTRE   = 5'd10;
  localparam logic [4:0] OP_LAGCLR    = 5'd11;
  localparam logic [4:0] OP_LAGTAKE   = 5'd12;
  localparam logic [4:0] OP_LAGSEEK   = 5'd13;
  localparam logic [4:0] OP_LAGCHECK  = 5'd14;  // arg: least score
  localparam logic [4:0] OP_TOPCLR    = 5'd15;
  localparam logic [4:0] OP_TOPTAKE   = 5'd16;  // arg: score of a full window
  localparam logic [4:0] OP_TOPEND    = 5'd17;
  localparam logic [4:0] OP_PHTOP     = 5'd18;
  localparam logic [4:0] OP_PHEDGE    = 5'd19;
  localparam logic [4:0] OP_SCANCLR   = 5'd20;  // arg 0 whole range, else half width of a local scan
  localparam logic [4:0] OP_SCANSET   = 5'd21;  // arg: scan index
  localparam logic [4:0] OP_SCANTAKE  = 5'd22;
  localparam logic [4:0] OP_SCANEND   = 5'd23;
  localparam logic [4:0] OP_PHCENTRE  = 5'd24;  // arg 1 lets ph wrap by one UI
  localparam logic [4:0] OP_CKTRACK   = 5'd25;
  localparam logic [4:0] OP_CNTCLR    = 5'd26;
  localparam logic [4:0] OP_SLIPCLR   = 5'd27;
  localparam logic [4:0] OP_EDGETAKE  = 5'd28;
  localparam logic [4:0] OP_EDGEEND   = 5'd29;
  localparam logic [4:0] OP_CKSTEP    = 5'd30;  // arg: halvings of a step of 16, bit 3 the second search
  localparam logic [4:0] OP_CKJUMP    = 5'd31;  // a lane with no error-free word moves ckofs 32 codes on

  // LANE PIPELINE LAGS, IN CYCLES
  // A lane registers its window terms, its trackers' sums and its centre terms in stages, and the
  // sequencer issues nothing that reads them until they have settled.
  localparam int WINDOW_LAG = 3;  // after a window's last word, before acc, its flags and |acc| are read
  localparam int TRACK_LAG  = 2;  // after the last take of a scan, before its end
  localparam int CENTRE_LAG = 7;  // after a scan's end, before the centre and skew terms are read
  localparam int ENGINE_LAG = 4;  // after a procedure starts or an operation, before one that reads or sets a code

  // SEQUENCER STATES (STATUS[4:0])
  localparam logic [4:0] S_IDLE    = 5'd0;
  localparam logic [4:0] S_ZCAL    = 5'd1;
  localparam logic [4:0] S_SYNC    = 5'd2;
  localparam logic [4:0] S_REQ     = 5'd3;
  localparam logic [4:0] S_SERVE   = 5'd4;
  localparam logic [4:0] S_COARSE  = 5'd5;
  localparam logic [4:0] S_LAG     = 5'd6;
  localparam logic [4:0] S_ECHOPH  = 5'd7;
  localparam logic [4:0] S_EG      = 5'd8;
  localparam logic [4:0] S_RC      = 5'd9;
  localparam logic [4:0] S_FINE    = 5'd10;
  localparam logic [4:0] S_TRIME   = 5'd11;
  localparam logic [4:0] S_TRIMO   = 5'd12;
  localparam logic [4:0] S_PHSCAN  = 5'd13;
  localparam logic [4:0] S_CKOFS   = 5'd14;
  localparam logic [4:0] S_CENTRE  = 5'd15;
  localparam logic [4:0] S_CKFIX   = 5'd16;
  localparam logic [4:0] S_CHECK   = 5'd17;
  localparam logic [4:0] S_PASS    = 5'd18;
  localparam logic [4:0] S_READY   = 5'd19;
  localparam logic [4:0] S_WINDOW  = 5'd20;
  localparam logic [4:0] S_FAIL    = 5'd21;

  // CAUSES (CAUSE[4:0])
  localparam logic [4:0] C_NONE        = 5'd0;
  localparam logic [4:0] C_ZCAL_END    = 5'd1;
  localparam logic [4:0] C_ZCAL_TIME   = 5'd2;
  localparam logic [4:0] C_SYNC_TIME   = 5'd3;
  localparam logic [4:0] C_ACK_TIME    = 5'd4;
  localparam logic [4:0] C_SERVE_TIME  = 5'd5;
  localparam logic [4:0] C_COARSE_END  = 5'd6;
  localparam logic [4:0] C_LAG_NONE    = 5'd7;
  localparam logic [4:0] C_ECHOPH_NONE = 5'd8;
  localparam logic [4:0] C_EG_END      = 5'd9;
  localparam logic [4:0] C_RC_END      = 5'd10;
  localparam logic [4:0] C_FINE_END    = 5'd11;
  localparam logic [4:0] C_TRIME_END   = 5'd12;
  localparam logic [4:0] C_TRIMO_END   = 5'd13;
  localparam logic [4:0] C_BARRIER_TIME = 5'd14;
  localparam logic [4:0] C_PHASE_NONE  = 5'd15;
  localparam logic [4:0] C_CKOFS_END   = 5'd16;
  localparam logic [4:0] C_PRBS        = 5'd17;
  localparam logic [4:0] C_PASS_TIME   = 5'd18;
  localparam logic [4:0] C_WINDOW_TIME = 5'd19;
  localparam logic [4:0] C_RECENTRE    = 5'd20;
  localparam logic [4:0] C_PARTNER     = 5'd21;
  localparam logic [4:0] C_STEP_TIME   = 5'd22;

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
