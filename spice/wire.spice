* WIRE LOADS
* Every leaf-cell net carries cwire; the four long nets carry their own estimates, about 0.2 fF/um of
* upper-metal route: driver to pad 25 um, replica to hyb 6 um (kept at a quarter of the pad's so that
* the replica node tracks the pad node), clock to slicers 20 um, clock pad to ckterm 25 um.
* make wireload sets wirescale = 2.
.param wirescale = 1
.param cwire = '0.15f*wirescale'
.param cw_pad = '5f*wirescale'
.param cw_rep = '1.25f*wirescale'
.param cw_ck = '4f*wirescale'
.param cw_ckpad = '5f*wirescale'
