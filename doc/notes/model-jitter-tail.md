# Statistical eye: jitter tail cut short

The first statistical eye gave widths at 1e-12 that were too wide. The hand-computed case in
`tests/test_stateye.py` (a 100 mV pulse with 20 ps edges, 0.5 mV rms noise, 1 ps rms jitter) should
give 0.777 UI, and the eye gave 0.799 UI. With 2 ps of jitter the error grew to 0.044 UI.

Cause: the Gaussian jitter kernel stopped at 6 sigma, and at 1e-12 the bathtub edge lies 7 sigma
from the crossing. Everything beyond the kernel's reach was counted as no error.

A second, smaller error came from the time grid. With 0.5 ps steps against a 1 ps Gaussian, the sum
over the grid underestimated the tail of a sharp crossing by 15 to 30 % in BER at 3 to 5 sigma.

Fix: the jitter and noise kernels now reach 9 sigma, and every reported eye uses 0.25 ps steps. The
phase sweep still ranks phases on 0.5 ps steps, and the worst phase is then recomputed on the fine
grid. The width test holds to 0.003 UI, and the bathtub test to 0.1 decade at 3 and 5 ps inside the
edge.
