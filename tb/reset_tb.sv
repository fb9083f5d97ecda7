// Reset test of d2d: every output must be known from the first edge in reset onwards.
`timescale 1ns/1ps
module reset_tb;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic         zcal_cmp = 1'b0;
  logic [255:0] rx_word = '0;
  logic [255:0] user_tx = '0;
  logic [7:0]   sb_in = '0;

  wire [15:0]  reg_rdata;
  wire         zcal_leg, zcal_chop;
  wire [4:0]   zcal_code, zu, zd;
  wire [15:0]  mid, ofs_s, ckofs_s;
  wire [47:0]  rc;
  wire [79:0]  eg, trim_even, trim_odd;
  wire [95:0]  ofs, ph, ckofs;
  wire [255:0] tx_word, user_rx;
  wire         tx_ready, rx_valid, ck_en, link_ready, link_fail;
  wire [4:0]   state;
  wire [7:0]   sb_out;

  d2d dut (.*, .leader(1'b1));

  always #0.5 clk = ~clk;

  // UNKNOWN OUTPUTS
  localparam int OUTPUTS = 25;
  logic [OUTPUTS-1:0] unknown = '0;
  logic [OUTPUTS-1:0] now;

  always_comb begin
    now[0]  = ^reg_rdata === 1'bx;
    now[1]  = ^zcal_leg === 1'bx;
    now[2]  = ^zcal_chop === 1'bx;
    now[3]  = ^zcal_code === 1'bx;
    now[4]  = ^zu === 1'bx;
    now[5]  = ^zd === 1'bx;
    now[6]  = ^mid === 1'bx;
    now[7]  = ^rc === 1'bx;
    now[8]  = ^eg === 1'bx;
    now[9]  = ^ofs === 1'bx;
    now[10] = ^ofs_s === 1'bx;
    now[11] = ^trim_even === 1'bx;
    now[12] = ^trim_odd === 1'bx;
    now[13] = ^ph === 1'bx;
    now[14] = ^ckofs === 1'bx;
    now[15] = ^ckofs_s === 1'bx;
    now[16] = ^tx_word === 1'bx;
    now[17] = ^user_rx === 1'bx;
    now[18] = ^tx_ready === 1'bx;
    now[19] = ^rx_valid === 1'bx;
    now[20] = ^ck_en === 1'bx;
    now[21] = ^link_ready === 1'bx;
    now[22] = ^link_fail === 1'bx;
    now[23] = ^state === 1'bx;
    now[24] = ^sb_out === 1'bx;
  end

  logic checking = 1'b0;
  int   checks = 0;

  always @(negedge clk)
    if (checking) begin
      checks++;
      for (int i = 0; i < OUTPUTS; i++)
        if (now[i] && !unknown[i]) $display("unknown output %0d at %0t", i, $time);
      unknown |= now;
    end

  task automatic write(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  // The register read-back goes through every address, so a register without reset shows up too.
  task automatic read_all;
    for (int a = 0; a < 256; a++) begin
      @(negedge clk);
      reg_addr = 8'(a);
    end
  endtask

  initial begin
    // reset asserted at time zero, checked from its first edge
    @(posedge clk);
    checking = 1'b1;
    repeat (8) @(posedge clk);
    read_all();

    // out of reset, idle
    @(negedge clk) rst_n = 1'b1;
    repeat (32) @(posedge clk);
    read_all();

    // a start with a silent partner and a quiet lane: the sequencer runs, then times out
    write(8'h09, 16'd4);
    write(8'h00, 16'h0014);
    repeat (1000) @(posedge clk);
    read_all();

    // reset again in the middle of a run
    write(8'h00, 16'h0014);
    repeat (100) @(posedge clk);
    @(negedge clk) rst_n = 1'b0;
    repeat (8) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (32) @(posedge clk);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
