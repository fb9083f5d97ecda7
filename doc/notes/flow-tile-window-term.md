# Flow: the tile missed 1 GHz on the window's term and on the scan's skew

**What failed.** With the once-per-scan steps moved into the lane, the tile routed alone (flow/lane)
missed setup at the slow corner: -7.9 ps into acc with a site of padding (run H2) and +4.5 ps without
it (run H1). With acc mended, the next path missed by 8.3 ps into scan_track's skew (a run of the tile
on the work tree between commits 3a420f7 and 5e56050, doc/flow.md, Run H).

**Cause.** Both paths were already within a few picoseconds in run G5 (+7.9 ps), and the larger lane
placed them differently. The window's term runs from the reference generator's state through the
reference bits, the count of ones over the word and the 11-bit adder into acc. The skew's sum waited for
the choice of a new best overlap (a subtraction and two comparisons) before its adder.

**Fix.** The lane registers the window's term before it is added, so acc adds a window's last word a
cycle after the lane's strobe, which WINDOW_LAG leaves room for. scan_track forms both sums of the skew
(from the new runs' starts and from the kept skew) before the choice and picks one after it. The tile
then met setup by +27.2 ps at slow and +352.5 ps at fast (run H6), and the logic bench passed its 20
cases with the same bring-up of 30 096 cycles.
