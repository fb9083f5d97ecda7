// PRBS7 (x^7 + x^6 + 1) generator: the next 17 bits from a state, and the states 15 and 16 bits on.
module prbs7_gen (
  input  logic [6:0]  state,      // last seven bits, bit 6 the oldest
  output logic [16:0] bits,       // bit 0 first in time
  output logic [6:0]  next15,
  output logic [6:0]  next16
);

  logic [23:0] stream;            // stream[0] the oldest bit of the state

  for (genvar n = 0; n < 7; n++) begin : g_state
    assign stream[n] = state[6-n];
  end
  for (genvar n = 7; n < 24; n++) begin : g_next
    assign stream[n] = stream[n-7] ^ stream[n-6];
  end
  for (genvar n = 0; n < 7; n++) begin : g_after
    assign next15[6-n] = stream[15+n];
    assign next16[6-n] = stream[16+n];
  end

  assign bits = stream[23:7];

endmodule
