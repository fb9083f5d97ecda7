# Logic: the centre of an overlap that an end of the range cuts

**What failed.** eye_centred_E9 on the first lockstep logic put trained instants from 0.29 to 0.71 of
their eyes' width at 1e-12, against the middle third. The failing lanes' two slicers sat early together
or late together, so the residual skew was not the cause.

**Cause.** At tt the range of ph spans 1.39 UI and an eye open in PRBS7 windows about 0.78 UI, so an eye
whose middle lies within about 18 codes of either end is cut by it, and the middle of what the scan
sees of it lies up to about 6 ps from its true middle. A probe of the model's statistical eye at 1e-12,
1e-6, 1e-3 and 1e-2 around the trained instants of such lanes put every contour's middle 5 to 6 ps the
same way from the instant, so the open region that the logic measures is not itself biased.

**Fix.** An overlap cut at one end is placed from its uncut side. Where the lane measured a UI, or
another lane did in the first pass of the same centre, the centre is half a UI from the middle of the
gap at the overlap's uncut end. Otherwise it is half an eye from that end, the eye's width being the
last overlap that another lane's centring scan held whole. A placement is taken only where it lies
between the cut end and the overlap's middle, where the true middle must lie. The shared phase unit
runs a centre in two passes, the first reading every lane's UI and width.

**Attempts.** Runs of the whole bench (`python3 -m dael.logic_bench --params P`) on the work trees of
this change, between commits 48b5f89 and af82e8d:
- The UI alone, with any lane's UI from any scan standing in: the leader failed PRBS on lanes 5 and 8
  after its centre, since a UI read during the clock offset's search, while the skew was still large,
  showed two overlaps a UI and was half a UI.
- The UI from centring scans alone, placements bounded: instants from 0.29 to 0.71, one failed check
  (leader lanes 4 and 9). At tt no lane sees two overlap ends a UI apart when its eyes are as wide as
  this, so few lanes had a UI.
- With the shared eye width as well: instants from 0.37 to 0.63 (every lane of both runs of the case
  in the middle third).
