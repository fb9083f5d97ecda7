# Phase: one error inside the eye made a four-code "eye"

**What failed.** With the shared engine, the logic bench's first run of the new stopped-search case
failed in its bring-up, before any search was stopped: leader lane 2 failed the PRBS check (cause PRBS)
after the UI fix. Its second centring scan put ph at 42, in the crossing, where the first had put it at 16.
The rotated windows change where the bench's PRBS words and the lane model's noise fall against each
scan code. The RTL before the shared engine, run on the same scenario (`stop_mode.scenario.json` with the
case set to bringup), centred the lane at 17 and came up.

**Cause.** The even slicer's errors over that scan (one character a code, x for an error) read

```
..................................xxxxxx....x...................
```

The crossing is at codes 34 to 39. A single error at code 44 left an open run of four codes (40 to 43),
closed on both sides. An open run of MIN_EYE = 4 codes or more counts as an eye, and an eye closed on
both sides is preferred to one cut off by the end of the scan, so the tracker chose the four-code eye
(centre 41.5) over the 34-code eye cut at code 0, and the crossing pair 40 and 44 gave a UI of 7.5 codes.
The RTL of either form has the same tracker. The old run saw no error at that code by chance.

**Fix.** MIN_EYE is now 6 codes (rtl/scan_track.sv), so an open run of four or five codes between a
crossing and a lone error joins the crossing. The narrowest eye that the phase step must keep is about
13 codes (half a UI of about 27 codes of ckdly at ss). A lone error farther into the eye still splits it;
the centring rule that prefers a whole eye is left as it is (the phase training's robustness is design
review finding E9).
