.subckt ckrx ckpad ph5 ph4 ph3 ph2 ph1 ph0 ck_c5 ck_c4 ck_c3 ck_c2 ck_c1 ck_c0 ck_s cko ckbo vdd vss

* PAD, TERMINATION AND REFERENCE: the clock pad as tx.spice places the data pad; ckin is a quiet vdd/2
xpad ckpad vss pad
cwckpad ckpad vss {cw_ckpad*cscale}
xterm ckpad ckin vdd vss ckterm

* COPY OF THE DATA PATH: hyb with its replica input on ckin and eg at its nominal code 16, then the
* offset DAC (ckofs) at its output and the second stage, as in rx.spice
xhyb ckpad ckin vdd vss vss vss vss hyb_p hyb_n vdd vss hyb
xckofs ck_c5 ck_c4 ck_c3 ck_c2 ck_c1 ck_c0 ck_s hyb_p hyb_n vdd vss ofsdac
xamp hyb_p hyb_n amp_p amp_n vdd vss rxamp

* LIMITER AND PHASE: ck follows ckpad; cko drives the even slicer, ckbo the odd one
xbuf amp_p amp_n ck ckb vdd vss ckbuf
xdly ck ckb ph5 ph4 ph3 ph2 ph1 ph0 cko ckbo vdd vss ckdly

* LONG NETS: the 20 um clock routes to the slicers
cwcko cko vss {cw_ck*cscale}
cwckbo ckbo vss {cw_ck*cscale}
.ends ckrx
