# Lane cost

A lane run spends its time evaluating the kit's FinFETs. The step is held at the 1 ps maximum almost
everywhere (6793 time points in 5975 ps for a 40-bit run) at about 3.5 Newton iterations a point, and
the device load takes 83-85 % of the CPU time, the matrix solve under 2 %. The load time follows the
transistor count: removing 378 of ckdly's 458 devices (its switched loads) cut a 40-bit run from 389 to
273 CPU-s, and the binary-load ckdly of 182 devices from 379 to 278 CPU-s: 0.3-0.37 CPU-s a device,
0.27-0.28 of it in the device load. A cell's share of a run is therefore its share of the devices.

| cell | devices a lane (instances) | share, first lane | share, now |
|---|---|---|---|
| txseg | 360 (10) | 28 % | 35 % |
| ckdly | 458, now 182 | 35 % | 18 % |
| slicer | 154 (2) | 12 % | 15 % |
| hyb | 132 (2, one in ckrx) | 10 % | 13 % |
| ofsdac | 72 (2, one as ckofs) | 6 % | 7 % |
| ckbuf | 36 | 3 % | 4 % |
| bench drivers (INVx4, 8 devices each) | 32 (4) | 2 % | 3 % |
| txmux, rxamp, repload | 50 | 4 % | 5 % |
| total | 1294, now 1018 | | |

## Runs

Each row is the tt lane with 40 bits (95.6 UI simulated, 48 of them settling), codes/tt.toml, and
every cell but ckdly as at commit 3bf5f91. The deck is the one `python3 -m dael.lane --corner tt
--bits 40` writes, run by a scratch copy of the script that adds `rusage all` after the transient
(kept under /tmp only); CPU-s are the ngspice child's user and system time. The machine was shared
with other work, so runs to be compared were made side by side; the same deck varied by 10 % between
unrelated runs.

| ckdly | devices in the lane | CPU-s | CPU-s a simulated UI | iterations | load s | 260 bits, estimated |
|---|---|---|---|---|---|---|
| 63 equal units a line | 1294 | 379 | 3.96 | 23769 | 313 | 1250 CPU-s, 4.8 a bit |
| binary loads, 17 a line | 1018 | 278 | 2.91 | 23917 | 235 | 919 CPU-s, 3.5 a bit |
| loads removed (cost probe only) | 916 | 273 | 2.85 | 24233 | 227 | |

The first two rows ran side by side; the third ran beside a second copy of the first, which took 389
CPU-s. A 260-bit run simulates 315.7 UI (3 ns of settling, 264 bits and the decision delay), so the
estimate is 315.7 times the CPU-s a UI. The new ckdly gives 0 errors, 201.8 mV and 0.856 UI in the
40-bit run, against 197.2 mV and 0.856 UI with the old one; its ph 10 delay is 0.8 ps longer.

## Beyond ckdly

The lane now needs about 3.5 CPU-s a bit, short of the 3 in the plan. What is left lies outside the
clock path:

- txseg is 35 % of the devices: ten instances of 36 transistors each, five of them for the replica.
- Settling is 48 of the 316 UI of a 260-bit run; 1.5 ns would save about 8 %.
- A 1.25 ps maximum step cuts the Newton iterations by 12 % (20981 against 23917), but halving it
  moves the clock path at ff by 0.53 ps at ph 0, over the 0.5 ps that the solver study allows
  (the note on solver settings), so the step stays at 1 ps.
