* ONE END OF THE LANE: transmitter, receive chain and forwarded-clock receiver on one pad each
* Code pins are named by field: zu zd (driver), mid, rc (replica trim), eg (echo gain), ofs and ofs_s
* (offset DAC), trim_even and trim_odd (slicer trims, bit 4 the sign), ph (sampling phase), ckofs and
* ckofs_s (clock offset DAC).
.subckt lane d0 d1 ck ckb
+ zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0
+ eg4 eg3 eg2 eg1 eg0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 ofs_s
+ trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ ph5 ph4 ph3 ph2 ph1 ph0 ckofs5 ckofs4 ckofs3 ckofs2 ckofs1 ckofs0 ckofs_s
+ pad ckpad q0 q0b q1 q1b vdd vss

* TRANSMITTER (data pad, replica node)
xtx d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd vss tx

* RECEIVE CHAIN (slicer even on cke, odd on cko)
xrx pad rep eg4 eg3 eg2 eg1 eg0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 ofs_s
+ trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ cke cko q0 q0b q1 q1b vdd vss rx

* FORWARDED-CLOCK RECEIVER (clock pad)
xckrx ckpad ph5 ph4 ph3 ph2 ph1 ph0 ckofs5 ckofs4 ckofs3 ckofs2 ckofs1 ckofs0 ckofs_s cke cko vdd vss ckrx
.ends lane
