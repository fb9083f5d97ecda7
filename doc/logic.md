# Logic (not built yet)

The bring-up logic is SystemVerilog at 1 GHz on 16-bit words, for 16 lanes. None of it is built yet.
The transistor lane therefore runs on codes that were set by hand at the typical corner (see
`codes/tt.toml` and its note). This page holds the rules that the logic must keep when it is built.
Each rule stands on the pending list until a bench shows it.

## Blocks

| block | does |
|---|---|
| prbs7_gen, prbs7_chk | PRBS7 generator and self-synchronising checker with a saturating error count. The checker locks only on words that PRBS7 can produce, so an all-zero or all-one lane never passes. |
| lane_cal | per lane: echo lag and phase, then sign-sign LMS of eg on the flat top and rc on the edge; offsets; phase centring |
| zcal_ctl | shared impedance search in both chop polarities, averaged |
| seq | bring-up with a cycle-count time-out and a cause code on every step |
| regs | 16-bit register bus: mode, leader or follower strap, start, status, cause, codes, error counts, time-outs |
| d2d | top: 16 lanes, one zcal_ctl, one seq, one regs |

Bring-up runs impedance, then echo and offsets with the far end quiet, then phase centring with both
ends sending, then the PRBS check, then READY or FAIL with its cause.

## Rules from the design reviews

- **Echo lag at any word alignment.** The user's deserialiser can place the received word at any of
  eight positions against the own word, plus serialiser and clock-crossing latency. The echo search
  in lane_cal must therefore cover all 127 PRBS7 lags, not a window of a few bits, and it runs with
  eg at an end code so that the near echo dominates the correlation. The logic bench gives each lane
  and each restart a random word phase and latency.
- **Offsets in order.** ofsdac first, on the summed decision balance with both slicer trims at mid,
  then frozen; then each slicer trim on its own balance, frozen at the mean of its last dithers.
- **Clock offset.** The phase step finds the even and odd eye centres, trims ckofs until they
  coincide, and then centres ph. The scan wraps modulo 1 UI and swaps q0 and q1.
- **Phase tracking after READY.** The sampling phase moves with supply and temperature after
  bring-up, since the clock path has no matching delay in the data path. After READY the logic
  re-centres ph at intervals, on PRBS7 windows that both ends agree over the sideband. A lane run
  with codes trained at 0.735 V and 0 °C and run at 0.665 V and 105 °C on the same process shows it.
- **Release together.** Neither end shows READY until both have passed the PRBS check. A second
  sideband barrier follows the check, and each end keeps sending PRBS7 until both have passed. The
  logic bench sends non-PRBS data as soon as READY rises.
- **Far-end quiet handshake.** A leader and follower strap orders the two ends. The follower acks and
  holds mid with its forwarded clock running, then the roles swap. Every exit, time-out and FAIL
  drops the request, and the ack time-out covers the partner's impedance and echo steps.
