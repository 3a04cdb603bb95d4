* Dobbit receive slice: strobe path, two slicers, deserialisers and the DQS termination
.subckt rxslice dq dqs vref gate rxen termdqs c0 c1 c2 c3 c4 c5 c6 v0 v1 v2 v3 v4 ibias_rx
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 vdd vss

* strobe path
xrxs dqs vref ibias_rx gate dqs_o vdd vss rxstrobe
xdly dqs_o c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd vss dly

* data decisions against the trained reference
xvref v0 v1 v2 v3 v4 vref_rx vdd vss vrefdac
xsrise dq vref_rx outa qr qr_b vdd vss slicer
xsfall dq vref_rx outa_b qf qf_b vdd vss slicer
Cw_dq dq vss 15f  ; estimated wire load, pad to both slicers

* deserialisers and the write pointer
xdrise qr outb clk4 rq0 rq1 rq2 rq3 vdd vss deser4
xdfall qf outb_b clk4 fq0 fq1 fq2 fq3 vdd vss deser4
xrxdiv outb_b rxen clk4 vdd vss rxdiv
Cw_clk4 clk4 vss 20f  ; estimated wire load, clock to the logic

* DQS termination, on during reads only
xtdqs0 vss vss termdqs p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 dqs vdd vss drv_leg
xtdqs1 vss vss termdqs p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 dqs vdd vss drv_leg
.ends rxslice
