# Echo lag and top: one sampling phase and fixed thresholds miss lanes

**What failed.** With the lag searched at ph 32 alone and a lag accepted only at half the largest
possible score, lane 6 of the leader (synthetic model) failed with cause LAG_NONE, its best score 1182
of the 1200 needed. After the thresholds were changed, lane 13 failed with ECHOPH_NONE.

**Cause.** One slicer of each of those lanes decided a constant value through the whole search (its
offset was larger than the echo at eg 0), so the best score was about half of the largest. The top of the
echo was found by a fixed fraction of the largest score, which such a lane never reaches. The edge
(where rc trains) was looked for only after the top within the same scan, and with the top at the far
end of the range it was never reached.

**Fix.** Every lag is searched at two phases (ph 16 and 48, about half a UI apart at every corner), and a
lag is accepted at a quarter of the largest score. The top is the run of codes within 1/16 of the largest
score seen in the scan. A second scan, 32 codes either side of the top, takes the edge: the nearest code,
after the top where it can, whose score has fallen to half the largest. There the own transitions are
split evenly, which is the crossing of two own bits. An edge at three quarters, tried in between, samples
before the crossing, where an eg error reaches the rc measure too.

**Later, on the tt characterisation.** Lane 14 of the leader, whose clock path puts the odd slicer 52 ps
from its place, trained rc to 6 and then failed with RC_END, and lane 15 in the 60 mV case failed with
EG_END. The echo steps run before ckofs is trimmed, so the odd slicer sampled the echo more than half a
UI away from the even one and pulled the top, the edge and the searches towards its own phase; with only
the even slicer counted, the lag search on short windows then picked neighbouring lags on noise. The echo
measures now count the even slicer alone, and the lag search and echo scans take a whole window.
