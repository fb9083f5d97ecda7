# rc and eg: a dead zone around the optimum

**What failed.** With rc's optimum moved to 1.5 and 5.5 codes (logic bench case for D8), the leader
trained rc from 1 to 4 on its sixteen lanes and the follower reached 7 on two lanes (RC_END). On the
unshifted model the trained rc already spread from 3 to 5 against an optimum of 3.5.

**Cause.** At the edge sample the rc residual is smaller than the coarse-trimmed slicer offset for the
codes next to the optimum. There the decisions are held by the offset, rising and falling own
transitions cancel, and the window sums to exactly zero: two codes wide on the synthetic model. A
sign-sign search counts zero as one sign and stops at one edge of that zone, and the dithers that
follow cannot see into it. With the optimum at 1.5 the zone reached code 0, and the search took the
zero at the low end for a sign.

**Fix.** rc and eg are searched twice, once with a zero window counted with the high end and once with
the low end, and frozen at the middle of the zone. A zero at one end of the range puts that end in the
zone; zero at both ends fails. The offsets keep the dithers that the plan gives them (R5), since their
windows are rarely exactly zero, except the coarse and fine ofsdac (logic-offset-balance).
