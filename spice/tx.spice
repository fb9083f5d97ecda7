* TRANSMITTER: txmux, main SST segments, quarter-scale replica, replica load, pad
* Codes: zu4..zu0 and zd4..zd0 count enabled units of the pull-up and pull-down legs (binary, zu4 the
* most significant); the main uses 4 x code units, the replica 1 x code units of the same txseg cell.
* Binary weights are the subcircuit parameter weight=, not m=: ngspice applies an X line's m= to the
* resistors and capacitors inside but not to OSDI (BSIM-CMG) transistors.
.subckt tx d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd vss

* MUX
Xmux d0 d1 ck ckb y vdd vss txmux

* MAIN SEGMENTS (bit k: weight 4 x 2^k)
Xmain4 y zu4 zd4 mid pad vdd vss txseg weight=64
Xmain3 y zu3 zd3 mid pad vdd vss txseg weight=32
Xmain2 y zu2 zd2 mid pad vdd vss txseg weight=16
Xmain1 y zu1 zd1 mid pad vdd vss txseg weight=8
Xmain0 y zu0 zd0 mid pad vdd vss txseg weight=4

* REPLICA SEGMENTS (bit k: weight 2^k, same codes)
Xrep4 y zu4 zd4 mid rep vdd vss txseg weight=16
Xrep3 y zu3 zd3 mid rep vdd vss txseg weight=8
Xrep2 y zu2 zd2 mid rep vdd vss txseg weight=4
Xrep1 y zu1 zd1 mid rep vdd vss txseg weight=2
Xrep0 y zu0 zd0 mid rep vdd vss txseg weight=1

* LOADS
Xload rep rc2 rc1 rc0 vdd vss repload
Xpad pad vss pad

* LONG NETS
Cwire_pad pad vss {cw_pad*cscale}
Cwire_rep rep vss {cw_rep*cscale}
.ends tx
