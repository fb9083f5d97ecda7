# Echo lag and top: one sampling phase and fixed thresholds miss lanes

**What failed.** With the lag searched at ph 32 alone and a lag accepted only at half the largest
possible score, lane 6 of the leader (synthetic model) failed with cause LAG_NONE, its best score 1182
of the 1200 needed. After the thresholds were changed, lane 13 failed with ECHOPH_NONE.

**Cause.** One slicer of each of those lanes decided a constant value through the whole search (its
offset was larger than the echo at eg 0), so the best score was about half of the largest. The top of the
echo was found by a fixed fraction of the largest score, which such a lane never reaches. The edge
(where rc trains) was taken where the score fell to half, and at the exact crossing the score is half,
so the edge was missed on noise.

**Fix.** Every lag is searched at two phases (ph 16 and 48, about half a UI apart at every corner), and a
lag is accepted at a quarter of the largest score. The top is the run of codes within 1/16 of the largest
score seen in the scan, and the edge is the nearest code to the top, after it where the scan reaches,
whose score has fallen to three quarters of that largest score.
