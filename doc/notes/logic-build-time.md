# Verilator build of two tops took more than a quarter of an hour

**What failed.** The first build of the two-top bench through the cocotb runner compiled one C++ file of
the symbol table for more than 14 minutes before it was stopped, and the design's own C++ was about
10 MB.

**Cause.** The runner passes --public-flat-rw, which makes every signal of 32 lanes public and puts all
of them in the symbol table. The PRBS7 helper functions advanced the state with a loop inside a function,
which Verilator expanded into ever larger expressions, one per lane instance.

**Fix.** dael/train.py runs Verilator itself with a control file (tb/d2d_pair.vlt) that makes only the
bench top's ports public, and compiles the C++ at -O0. The PRBS7 generator and checker are written as
one XOR equation per bit (generate loops), and the counts use $countones. The build now takes about
60 CPU-seconds.
