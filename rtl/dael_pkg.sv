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
  // Operations up to OP_SCANBACK are a lane's own; from OP_LOAD on, the calibration engine takes them.
  localparam logic [5:0] OP_NOP       = 6'd0;
  localparam logic [5:0] OP_CLRFAIL   = 6'd1;
  localparam logic [5:0] OP_PRESET    = 6'd2;   // knob <- arg, no search
  localparam logic [5:0] OP_LAGCLR    = 6'd3;
  localparam logic [5:0] OP_LAGTAKE   = 6'd4;
  localparam logic [5:0] OP_LAGSEEK   = 6'd5;
  localparam logic [5:0] OP_LAGCHECK  = 6'd6;   // arg: least score
  localparam logic [5:0] OP_TOPCLR    = 6'd7;
  localparam logic [5:0] OP_TOPTAKE   = 6'd8;   // arg: score of a full window
  localparam logic [5:0] OP_TOPEND    = 6'd9;
  localparam logic [5:0] OP_PHTOP     = 6'd10;
  localparam logic [5:0] OP_PHEDGE    = 6'd11;
  localparam logic [5:0] OP_SCANCLR   = 6'd12;  // arg[5:0] 0 whole range, else half width of a local scan;
                                                //  bit 6 centres on the crossing, bit 7 keeps ph to put back
  localparam logic [5:0] OP_SCANSET   = 6'd13;  // arg: scan index
  localparam logic [5:0] OP_SCANTAKE  = 6'd14;
  localparam logic [5:0] OP_SCANEND   = 6'd15;
  localparam logic [5:0] OP_CNTCLR    = 6'd16;
  localparam logic [5:0] OP_SLIPCLR   = 6'd17;
  localparam logic [5:0] OP_EDGETAKE  = 6'd18;
  localparam logic [5:0] OP_EDGEEND   = 6'd19;
  localparam logic [5:0] OP_SCANBACK  = 6'd20;  // ph <- the code kept at the first scan of a stopped search

  localparam logic [5:0] OP_LOAD      = 6'd32;  // arg 0 whole range, 1 from the code up, 2 from the code down
  localparam logic [5:0] OP_TAKELO    = 6'd33;
  localparam logic [5:0] OP_TAKEHI    = 6'd34;  // arg 1: a zero sum sides with the low end
  localparam logic [5:0] OP_TAKEMID   = 6'd35;
  localparam logic [5:0] OP_DITHER    = 6'd36;  // arg 1 adds the new code to the mean
  localparam logic [5:0] OP_FREEZE    = 6'd37;  // arg 2 saves the code, 4 takes the middle with the saved,
                                                //  8 takes the low end of the search, not the dithers
  localparam logic [5:0] OP_VSAVE     = 6'd38;  // keep the upper edge, restore the code
  localparam logic [5:0] OP_VCENTRE   = 6'd39;
  localparam logic [5:0] OP_PHCENTRE  = 6'd40;  // arg 1 lets ph wrap by one UI
  localparam logic [5:0] OP_CKTRACK   = 6'd41;
  localparam logic [5:0] OP_CKSTEP    = 6'd42;  // arg: halvings of a step of 16, bit 3 the second search
  localparam logic [5:0] OP_CKJUMP    = 6'd43;  // a lane with no error-free word moves ckofs 32 codes on
  localparam logic [5:0] OP_RESTORE   = 6'd44;  // the knob goes back to the code that its search started from

  // WHAT A SCAN UNIT WRITES TO A LANE
  localparam logic [1:0] TRK_CROSS = 2'd0;   // the code that a local scan centres on
  localparam logic [1:0] TRK_TOP   = 2'd1;   // the echo top's ph
  localparam logic [1:0] TRK_EDGE  = 2'd2;   // the echo edge's ph, and whether it lies after the top

  function automatic logic engine_op(input logic [5:0] o);
    return (o >= OP_LOAD);
  endfunction

  // operations that the scan units take
  function automatic logic scan_op(input logic [5:0] o);
    case (o)
      OP_SCANCLR, OP_SCANTAKE, OP_SCANEND, OP_TOPCLR, OP_TOPTAKE, OP_TOPEND, OP_EDGETAKE, OP_EDGEEND:
        return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // LANE AND ENGINE TIMING, IN CYCLES
  // Lane l takes each broadcast l + 1 cycles after the sequencer issues it, and the engine visits lane l
  // in that same cycle. A lane's windows and operations keep their own spacing, and the sequencer
  // issues nothing that reads a lane's terms or codes until they have settled in the lane's own time.
  localparam int WINDOW_LAG   = 3;   // after a window's last word, before acc, its flags and |acc| are read
  localparam int TRACK_LAG    = 2;   // after the last take of a scan, before its end (SCAN_PASS is longer)
  localparam int CENTRE_LAG   = 3;   // after a scan's end, before the next operation: each scan unit holds
                                     //  lane l's new state from CENTRE_LAG + 1 + l cycles after the end,
                                     //  and its write reaches lane l's registers a cycle later, when the
                                     //  lane takes the next operation
  localparam int LOCAL_LAG    = 4;   // after a lane's own write of a code, before anything reads or sets one
  localparam int ENGINE_DEPTH = 9;   // from the engine's visit to the new code at the lane's outputs
  localparam int ENGINE_LAG   = ENGINE_DEPTH + 1;
  localparam int ENGINE_PASS  = LANES;   // one engine operation at a time: the next waits for this many cycles
  localparam int SCAN_PASS    = LANES / 2;   // one scan-unit operation at a time: each unit visits half the lanes
  localparam int STATUS_LAG   = LANES + ENGINE_DEPTH + 3;   // until the last lane's status reaches the sequencer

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
