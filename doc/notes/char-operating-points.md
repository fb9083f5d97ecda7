# Characterisation: operating points cost more than the benches

**What failed.** The first static deck of the characterisation (data path, 114 threshold shifts one at a
time, each followed by `op`) took 136 CPU-s at tt. Every `op` of the data path repeated some 1500
Newton iterations of dynamic gmin stepping, also after a change as small as 10 mV on a bench source.
A `tf` analysis in the same deck ended ngspice with exit -11. Later, the clock path's transient at tt
and 0.665 V found no operating point at all (dynamic gmin, true gmin and source stepping all failed),
and at ss the phase run with the far clock at its mid level failed the same way.

**Cause.** From scratch the first Newton step of the data path sees the singular pivots of the off
transmitter legs' internal nodes (doc/notes/ck-operating-point.md), so ngspice steps gmin; an `op`
after `alter` starts from scratch again. With every node given as a nodeset the same operating point
converges in about 5 iterations, but each iteration then costs ten times as much while the package's
coupled inductors are in the circuit. A subset of nodesets (the transmitter's or the receiver's alone)
fell back to gmin stepping. In the clock path, a far clock held at its mid level puts the limiter at
its switching point at tt, where the solution is a saddle; at 0.665 V it is railed, and nodesets taken
at 0.70 V lead Newton away from it.

**Fix.** Each circuit's operating point is solved once (the bootstraps) and printed; later decks of
that circuit include every non-package node as a nodeset. Decks of operating points only put the
package's DC resistance (measured, 3.8 ohm) in place of the package. The receive chain's offsets and
sensitivities use the chain alone with pad and rep held at their levels, a fifth of the data path's
cost a point. The clock path rests at 0.30 V, 50 mV under the far clock's mid level, where the
limiter is railed low at every condition. Decks whose codes differ from the bootstrap's (the echo's eg
and rc) start at the bootstrap's codes and switch 5 ps into the run. No `tf` is used. The static deck
now takes about 1 CPU-s and the receiver deck 7.
