// Two d2d tops, leader and follower, with their sideband joined through a few cycles of delay.
module d2d_pair #(
  parameter int SB_DELAY = 3
) (
  input  logic          clk,
  input  logic          rst_n_leader,
  input  logic          rst_n_follower,

  input  logic [7:0]    addr_leader,
  input  logic [15:0]   wdata_leader,
  input  logic          we_leader,
  output logic [15:0]   rdata_leader,
  input  logic [7:0]    addr_follower,
  input  logic [15:0]   wdata_follower,
  input  logic          we_follower,
  output logic [15:0]   rdata_follower,

  // {zcal_cmp, user_tx, rx_word}
  input  logic [512:0]  in_leader,
  input  logic [512:0]  in_follower,

  // {sb_out, state, link_fail, link_ready, ck_en, rx_valid, tx_ready, zd, zu, zcal_code, zcal_chop,
  //  zcal_leg, codes, user_rx, tx_word}, with each lane's settle and count on top
  output logic [1266:0] obs_leader,
  output logic [1266:0] obs_follower
);

  logic [7:0] sb_leader, sb_follower;
  logic [7:0] leader_to_follower [SB_DELAY];
  logic [7:0] follower_to_leader [SB_DELAY];

  always_ff @(posedge clk) begin
    leader_to_follower[0] <= sb_leader;
    follower_to_leader[0] <= sb_follower;
    for (int i = 1; i < SB_DELAY; i++) begin
      leader_to_follower[i] <= leader_to_follower[i-1];
      follower_to_leader[i] <= follower_to_leader[i-1];
    end
  end

  pair_end u_leader (
    .clk, .rst_n(rst_n_leader), .leader(1'b1),
    .addr(addr_leader), .wdata(wdata_leader), .we(we_leader), .rdata(rdata_leader),
    .in_word(in_leader), .obs(obs_leader),
    .sb_out(sb_leader), .sb_in(follower_to_leader[SB_DELAY-1])
  );

  pair_end u_follower (
    .clk, .rst_n(rst_n_follower), .leader(1'b0),
    .addr(addr_follower), .wdata(wdata_follower), .we(we_follower), .rdata(rdata_follower),
    .in_word(in_follower), .obs(obs_follower),
    .sb_out(sb_follower), .sb_in(leader_to_follower[SB_DELAY-1])
  );

endmodule

// One end: d2d with its ports packed for the bench.
module pair_end (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          leader,
  input  logic [7:0]    addr,
  input  logic [15:0]   wdata,
  input  logic          we,
  output logic [15:0]   rdata,
  input  logic [512:0]  in_word,
  output logic [1266:0] obs,
  output logic [7:0]    sb_out,
  input  logic [7:0]    sb_in
);

  logic         zcal_leg, zcal_chop, tx_ready, rx_valid, ck_en, link_ready, link_fail;
  logic [4:0]   zcal_code, zu, zd, state;
  logic [15:0]  mid, ofs_s, ckofs_s;
  logic [47:0]  rc;
  logic [79:0]  eg, trim_even, trim_odd;
  logic [95:0]  ofs, ph, ckofs;
  logic [255:0] tx_word, user_rx;

  d2d u_d2d (
    .clk, .rst_n, .leader,
    .reg_addr(addr), .reg_wdata(wdata), .reg_we(we), .reg_rdata(rdata),
    .zcal_cmp(in_word[512]), .zcal_leg, .zcal_chop, .zcal_code, .zu, .zd,
    .mid, .rc, .eg, .ofs, .ofs_s, .trim_even, .trim_odd, .ph, .ckofs, .ckofs_s,
    .tx_word, .rx_word(in_word[255:0]),
    .user_tx(in_word[511:256]), .user_rx, .tx_ready, .rx_valid,
    .ck_en, .link_ready, .link_fail, .state,
    .sb_out, .sb_in
  );

  // Each lane's window as the lane takes it: settle (acc_clr) or count (acc_en).
  logic [15:0] lane_window;
  for (genvar l = 0; l < 16; l++) begin : g_window
    assign lane_window[l] = u_d2d.in_window[l];
  end

  assign obs = {lane_window, sb_out, state, link_fail, link_ready, ck_en, rx_valid, tx_ready, zd, zu, zcal_code, zcal_chop,
                zcal_leg, ckofs_s, ckofs, ph, trim_odd, trim_even, ofs_s, ofs, eg, rc, mid, user_rx, tx_word};

endmodule
