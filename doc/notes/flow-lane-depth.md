# Flow: the lane's centre step is three clock periods deep

**What failed.** d2d does not close at 1 GHz in the stock flow. The worst setup path at the slow corner
runs from a scan tracker's registers (crossing, ui) in lane_cal to the lane's slip register and to
the knob registers that the same step writes. Before placement, with no wire load and an ideal clock,
its data arrives after 2.86 ns at the slow corner and 1.38 ns at the fast corner (RVT). After the
clock tree, 10 791 setup and recovery endpoints fail at the slow corner. After global routing the
worst setup slack is -2.44 ns at the slow corner and -0.64 ns at the fast one.

**Cause.** The step that centres ph (OP_PHCENTRE, and the window operations that share its terms) does
all its arithmetic in one cycle. It computes each slicer's eye centre from its crossing and half a UI
(eye_centre), the even/odd skew and its range test (same_crossing), centre_sum and its clamp,
wrapped_up and its tests, and the set_val multiplexer with its comparison to centre_code, which
sets slip. That chain is about 80 cells deep, with several ripple adders of 7 to 10 bits on it. No
setting of the flow shortens it:

| netlist | slow corner arrival | fast corner arrival |
|---|---|---|
| RVT, ABC area script (the flow's) | 2.86 ns | 1.38 ns |
| RVT, ABC speed script, hierarchical | 2.82 ns | |
| LVT, ABC area script | 2.16 ns | 1.16 ns |

The figures are OpenSTA's, on the synthesis netlist read with flow/constraint.sdc (5 % derate,
20 ps setup uncertainty), with no wire load. The required time is about 0.94 ns. The post-CTS setup
repair of the flow moved the slow corner's worst slack from -2.42 ns to -2.27 ns in 120 s.

The reset misses too. rst_n reaches its 7144 registers through chains of repeaters that
repair_design inserts for slew (BUFx24 after BUFx24 on the worst path), and after global routing its
recovery slack is -0.70 ns at the slow corner and -0.26 ns at the fast one (300 ps of it the port's
budget). This path is shorter than the lane's, and would need its own fix once the lane's is made.

**Fix.** In the RTL, not in the flow. The SDC stays at 1 GHz with its derate. Each lane now registers the
operation that seq broadcasts, and computes ahead in registers: the window's terms, the trackers' sums
and distances, the centre terms in seven stages, the knob's code and range and every candidate code of
the engine, and the chosen code, which is written a cycle after its operation. seq waits the lags that
dael_pkg names before it reads them (the table in doc/logic.md, Lane pipelines). d2d releases rst_n
through a two-flop synchroniser, so the reset net starts at a register. The flow maps to the
platform's LVT cells, the project's own threshold.

lane_cal alone, read as above with its inputs 150 ps after the clock (work tree over commit ee9f219):

| netlist | worst data slack, slow corner | cells | flip-flops |
|---|---|---|---|
| before, RVT | -1652 ps (slip) | 4 819 | 402 |
| pipelined, RVT | -60 ps (u_chk_word's count, from rx_word at 150 ps) | 5 901 | 821 |
| pipelined, LVT | +167 ps | 5 980 | 852 |

The bring-up takes about 12 % longer (READY at cycle 25 548 against 22 900), and ACK_LIMIT resets to
240 to cover it (doc/logic.md, Sequence).

After the fix, the flow of commit dbed0eb (doc/flow.md, Pipelined lanes) routed the tile with +13 ps of
setup slack at the slow corner and +321 ps at the fast one, both holds met. The top still misses
(-1.071 ns slow, -0.509 ns fast), on its register bus, the lanes' status into seq and the reset into
the tiles, not on the lane's arithmetic.
