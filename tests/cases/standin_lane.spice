* Behavioural stand-in of the lane, a test case for the lane script's deck, checking and eye measurement.
* Not the product: the signed-off lane is transistors (spice/lane.spice).
.model standin_switch sw vt=0 vh=0.02 ron=10 roff=1e12

.subckt lane d0 d1 ck ckb pad ckpad q0 q0b q1 q1b vdd vss
* TRANSMITTER
bown own vss v = v(ck, vss) > v(vdd, vss)/2 ? v(d0, vss) : v(d1, vss)
rown own pad 50
cpad pad vss 150f
* the replica node gets the pad node's time constant: 25 ohm and 150 fF
brep repraw vss v = 0.5*v(own, vss) + 0.25*v(vdd, vss)
rrep repraw rep 25
crep rep vss 150f

* RECEIVE CHAIN
xrx pad rep cke cko q0 q0b q1 q1b vdd vss standin_rx

* FORWARDED CLOCK: termination, a half-UI delay, a limiter
rterm ckpad ckmid 50
bmid ckmid vss v = 0.35
bcopy ckcopy vss v = v(ckpad, vss)
rsend ckcopy ckline 50
tdelay ckline vss ckdelayed vss z0=50 td=55p
rreceive ckdelayed vss 50
bcke cke vss v = v(vdd, vss)*0.5*(1 + tanh((v(ckdelayed, vss) - 0.175)/0.01))
bcko cko vss v = v(vdd, vss) - v(cke, vss)
.ends

.subckt standin_rx pad rep cke cko q0 q0b q1 q1b vdd vss
bamp araw vss v = 3*(v(pad, vss) - v(rep, vss))
ramp araw slice_p 1k
camp slice_p vss 16f
rsn slice_n vss 1k
* SLICERS: track while the clock is low, hold from its rising edge until the next
xeven slice_p slice_n cke q0 q0b vdd vss standin_slicer
xodd slice_p slice_n cko q1 q1b vdd vss standin_slicer
.ends

.subckt standin_slicer ip in ck q qb vdd vss
bckn ckn vss v = v(vdd, vss) - v(ck, vss)
bdiff diff vss v = v(ip, in)
sfirst diff first ckn ckhalf standin_switch
cfirst first vss 10f
bbuffer buffered vss v = v(first, vss)
ssecond buffered second ck ckhalf standin_switch
csecond second vss 10f
bhalf ckhalf vss v = v(vdd, vss)/2
bq q vss v = v(vdd, vss)*0.5*(1 + tanh(v(second, vss)/0.005))
bqb qb vss v = v(vdd, vss) - v(q, vss)
.ends
