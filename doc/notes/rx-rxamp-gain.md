# rxamp: gain out of 2.5-3.5 at a pad level

**What failed.** rxamp with 40-fin inputs, 32-fin loads and a 23-fin cross pair gave 2.52 at ss with
the pad at 0.2 V (rxac at ss, rxamp_gain_min 2.515); a 24-fin cross pair gave 3.502 at tt with the
pad at 0.5 V (rxac at tt, rxamp_gain_max).

**Cause.** The gain is g_in over g_load - g_cross + g_ds, a difference of two larger conductances, and
the rxamp's input common mode follows the own level through the hyb's common-mode gain; one fin of the
cross pair moves the gain about 8 %, and the two pad levels move it about 13 %.

**Fix.** Inputs of 42 fins with the 23-fin cross pair put the gain at 2.61-3.38 over the corners and
both pad levels (rxac).
