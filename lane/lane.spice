* Dobbit DQ lane: transmit slice, receive slice and bias on one DQ and one DQS pad
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 iref vref
+ oe en term termdqs gate rxen s0 s1 s2 s3 r0 r1 r2 p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ c0 c1 c2 c3 c4 c5 c6 v0 v1 v2 v3 v4 dq dqs rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 clk4d vdd vss
xbias iref ibias_mon ibias_rx ibias_dq vdd vss bias
xtx d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 oe en term s0 s1 s2 s3 r0 r1 r2
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 vref ibias_mon dq vdd vss txslice
xrx dq dqs vref gate rxen termdqs c0 c1 c2 c3 c4 c5 c6 v0 v1 v2 v3 v4 ibias_rx ibias_dq
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 clk4d vdd vss rxslice
Cw_ibias_dq ibias_dq vss 10f  ; estimated wire load, bias to the data amplifier
.ends lane
