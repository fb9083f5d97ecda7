# hyb: a full unit as the eg LSB cost 5.8 fF at rep

**What failed.** With one unit (1 N + 1 P fin) as the LSB, 2.5 % steps need 40 units at code 16 and
55 at code 31. Rep's input capacitance was 4.0 fF at code 0 and 5.8 fF at code 31, and the pad's
5.0 fF (private AC at 1 GHz, tt), against at most 5 fF a side; power was 2 mW for hyb and rxamp.

**Cause.** A fin is the smallest device, so the LSB fixed the size of the whole input.

**Fix.** Bit 0 is one unit whose source switches are two 1-fin devices in series: the extra
degeneration halves its gm. Bits 1-4 are 1, 2, 4 and 8 units with 8-times switches, and 13 fixed
units make about 21 units at code 16. Rep now takes 2.2-3.1 fF over the codes and the pad 2.7 fF (hybdc at
tt; 3.5 fF at most at ff).
