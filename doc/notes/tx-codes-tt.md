# tx: hand-set codes at tt, and the codes that work at ss and ff

Runs: `make netlists && signoff sim signoff/dael.toml txz --corner C --out build/signoff/tx_txz_C`
and the same for `reptau` (C = tt, ss, ff; final schematics). txz holds zu = zd = k and measures the
impedance at the pad two-point (50 ohm to 0.30 V and to 0.40 V); reptau searches zu and zd for the
impedance nearest 50 ohm, then rc for the smallest tau difference (doc/tx.md gives the method).

## Impedance sweep (ohm; holding 1 uses only zu, holding 0 only zd)

| code | tt high | tt low | ss high | ss low | ff high | ff low |
|---|---|---|---|---|---|---|
| 18 | 66.92 | 68.82 | 84.04 | 85.30 | 54.61 | 56.89 |
| 19 | 63.34 | 65.12 | 79.52 | 80.66 | 51.70 | 53.85 |
| 20 | 60.11 | 61.80 | 75.46 | 76.49 | **49.09** | **51.13** |
| 21 | 57.20 | 58.80 | 71.78 | 72.72 | 46.72 | 48.66 |
| 22 | 54.56 | 56.07 | 68.45 | 69.31 | 44.57 | 46.42 |
| 23 | 52.14 | 53.59 | 65.41 | 66.19 | 42.61 | 44.38 |
| 24 | **49.93** | 51.31 | 62.62 | 63.35 | 40.82 | 42.51 |
| 25 | 47.90 | **49.22** | 60.07 | 60.73 | 39.17 | 40.79 |
| 26 | 46.03 | 47.29 | 57.71 | 58.32 | 37.64 | 39.20 |
| 27 | 44.30 | 45.51 | 55.52 | 56.09 | 36.24 | 37.73 |
| 28 | 42.69 | 43.85 | 53.50 | 54.03 | 34.93 | 36.37 |
| 29 | 41.19 | 42.31 | 51.62 | 52.11 | 33.71 | 35.10 |
| 30 | 39.80 | 40.88 | **49.86** | **50.32** | 32.58 | 33.92 |
| 31 | 38.50 | 39.54 | 48.22 | 48.65 | 31.51 | 32.81 |

Codes 16 and 17 are in the run logs (tt 75.0/70.6 ohm high). Codes within 45-55 ohm: tt zu 22-26,
zd 23-27; ss zu 28-31, zd 28-31; ff zu 18-21, zd 19-22. One code step is 4.4 % at tt, 3.5 % at ss and
5.3 % at ff, so the nearest code is always within 2.7 % of 50 ohm. The slow corner needs code 30 of 31:
its margin is one code (48.2 ohm at 31), and an impedance 10 % above the ss curve would still reach
53 ohm at code 31.

## Replica trim at the chosen zu/zd (reptau, tau in ps, mean of holding 1 and holding 0)

| corner | tau_pad | rc = 0 | rc = 1 | rc = 2 | rc = 3 |
|---|---|---|---|---|---|
| tt | 4.861 | 4.573 | **4.818** | 5.075 | 5.320 |
| ss | 5.396 | **5.391** | 5.697 | 6.018 | 6.323 |
| ff | 4.357 | 3.790 | 3.980 | 4.180 | **4.369** |

Within 0.3 ps: tt rc 0-2 (rc 0 only just, -0.288 ps), ss rc 0, ff rc 2-3.

## Choice

| corner | zu | z high | zd | z low | rc | tau_rep - tau_pad |
|---|---|---|---|---|---|---|
| tt (hand-set) | 24 | 49.93 ohm | 25 | 49.22 ohm | 1 | -0.043 ps |
| ss | 30 | 49.86 ohm | 30 | 50.32 ohm | 0 | -0.005 ps |
| ff | 20 | 49.09 ohm | 20 | 51.13 ohm | 3 | +0.013 ps |

At tt, zu = 24 and zd = 25 are the codes nearest 50 ohm; rc = 1 is the only one within 0.1 ps. The
ss and ff codes are the ones the benches find at those corners; the calibration (zcal, lane_cal)
chooses its own. The slow and fast corners rest on the two end codes of rc (doc/notes/tx-trim.md).
