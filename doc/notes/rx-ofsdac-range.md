# ofsdac: range 130 mV at the own-high level

**What failed.** The first DAC had, per leg, an N device on the bias with a code switch above it,
all legs into a common node and 32-fin steering switches to op or on. At tt its range was 153.7 mV
with pad = rep = 0.35 V but only 129.5 mV at 0.525 V (ofsdac bench, first version), under 140 mV.
Steering switches of 64 fins and code switches of twice the leg reached 144.7 mV at ss (private DC
run), with little margin.

**Cause.** At the own-high level the hyb output sits lowest (0.30 V at tt), and full scale pulls the
sunk side another 70-90 mV down. Three devices in series (leg, code switch, steering) then leave the
leg too little drain voltage, and its current drops; the hyb's own conductance also rises there.

**Fix.** A code bit now switches its leg's gate between the bias node and vss through 1-fin pass and
pull-down devices, so only the leg and one steering switch carry the current, and the steering
switches have 96 fins. The bias moved from 2 N : 5 P to 2 N : 6 P fins for margin. Range 153.6,
155.7 and 161.0 mV at tt, ss and ff with steps at most 3.68 mV (ofsdac bench).
