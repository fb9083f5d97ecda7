.subckt rx pad rep eg4 eg3 eg2 eg1 eg0 c5 c4 c3 c2 c1 c0 s et4 et3 et2 et1 et0 ot4 ot3 ot2 ot1 ot0 cke cko qe qeb qo qob vdd vss

* FRONT END: op - on = gain x (pad - rep); the offset DAC sinks its current at the same nodes
xhyb pad rep eg4 eg3 eg2 eg1 eg0 hyb_p hyb_n vdd vss hyb
xofs c5 c4 c3 c2 c1 c0 s hyb_p hyb_n vdd vss ofsdac

* SECOND STAGE
xamp hyb_p hyb_n slice_p slice_n vdd vss rxamp

* SLICERS: even samples on the rising edge of cke, odd on the rising edge of cko
xeven slice_p slice_n cke et4 et3 et2 et1 et0 qe qeb vdd vss slicer
xodd slice_p slice_n cko ot4 ot3 ot2 ot1 ot0 qo qob vdd vss slicer

* LONG NETS: none here; cw_rep sits on rep in tx.spice and cw_ck on the two clocks in ckrx.spice
.ends rx
