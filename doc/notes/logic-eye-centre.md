# Phase: eyes, crossings and the even/odd skew

**What failed.** Three faults showed in turn on the synthetic model, all in the phase step:
- ckofs railed at -63 on 5 lanes (CKOFS_END). The skew was taken from the centres of the eyes nearest
  the scan's middle, and the eyes were cut off by the ends of a local scan.
- After ckofs trained, lane 0 of the follower failed the PRBS check at ph 32. The even slicer's eye
  nearest the middle and the odd slicer's were one UI apart, and ph was put midway between them, on a
  crossing.
- Later the same lane chose a one-code "eye": a single error-free code inside the crossing, closed on
  both sides, was preferred to the wide eye cut off by the end of the scan.

**Cause.** At tt the eye is about 0.8 UI wide, so most of a scan is open and the features that are
sharp are the crossings, not the eyes. The centre of a cut-off eye is biased, and noise inside a
crossing makes short open runs.

**Fix.** Each slicer's scan is followed by a tracker (rtl/scan_track.sv) that keeps the open run and the
crossing nearest a target. An open run shorter than four codes (six since the note "Phase: one error inside the eye made a four-code eye") joins the crossings on either side. The
even/odd skew for ckofs is the distance between the two crossings, scanned within 32 codes of the even
slicer's crossing (16 codes at first, see logic-ckofs-range). ph is set at the even slicer's eye (closed on both sides if there is one, else half a
UI from its crossing when a whole-range scan saw two crossings) moved by half the skew.
