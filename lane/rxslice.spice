* Dobbit receive slice: strobe path, matched data path, two slicers, deserialisers and the DQS termination
.subckt rxslice dq dqs vref gate rxen termdqs c0 c1 c2 c3 c4 c5 c6 v0 v1 v2 v3 v4 ibias_rx ibias_dq
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 clk4d vdd vss

* strobe path
xrxs dqs vref ibias_rx gate dqs_o vdd vss rxstrobe
xdly dqs_o c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd vss dly

* data path against the trained reference
* The data amplifier is a second rxstrobe with its gate tied on, and dlymatch gives the data the
* strobe path's delay at code 0, so the delay code alone sets the sampling point in the bit.
xvref v0 v1 v2 v3 v4 vref_rx vdd vss vrefdac
xrxd dq vref_rx ibias_dq vdd dq_o vdd vss rxstrobe
xmatch dq_o dm dm_b vdd vss dlymatch
xsrise dm dm_b outa qr qr_b vdd vss slicer
xsfall dm dm_b outa_b qf qf_b vdd vss slicer
Cw_dq dq vss 15f  ; estimated wire load, pad to the data amplifier
Cw_vref_rx vref_rx vss 5f  ; estimated wire load
Cw_dq_o dq_o vss 2f  ; estimated wire load
Cw_dm dm vss 6f  ; estimated wire load, across both slicers
Cw_dm_b dm_b vss 6f  ; estimated wire load, across both slicers

* deserialisers and the write pointer
* Both deserialisers shift on outb_b. On outb, the rise side sampled clk4 (decoded from outb_b)
* only about 130 ps after it rose at ss_125c_1v71 and lost loads. qr holds until the next rising
* strobe edge, about 250 ps past outb_b at that corner.
xdrise qr outb_b clk4 rq0 rq1 rq2 rq3 vdd vss deser4
xdfall qf outb_b clk4 fq0 fq1 fq2 fq3 vdd vss deser4
xrxdiv outb_b rxen clk4 clk4d vdd vss rxdiv
Cw_clk4 clk4 vss 20f  ; estimated wire load, clock to the logic
Cw_clk4d clk4d vss 20f  ; estimated wire load, FIFO write clock to the logic

* DQS termination, on during reads only
xtdqs0 vss vss termdqs p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 dqs vdd vss drv_leg
xtdqs1 vss vss termdqs p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 dqs vdd vss drv_leg
.ends rxslice
