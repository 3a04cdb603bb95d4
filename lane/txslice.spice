* Dobbit transmit slice: serialiser, segmented driver and feedback-released boost on the DQ pad
.subckt txslice d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 oe en term s0 s1 s2 s3 r0 r1 r2
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 vref ibias_mon pad vdd vss

* clock division and serialiser
xckdiv ck0 clk200 clk200_b vdd vss ckdiv
xser0 d0 d4 clk200 q0 vdd vss ser2
xser1 d1 d5 clk200 q1 vdd vss ser2
xser2 d2 d6 clk200 q2 vdd vss ser2
xser3 d3 d7 clk200 q3 vdd vss ser2
xser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss ser4
Cw_clk200 clk200 vss 30f  ; estimated wire load, clock to the logic
Cw_clk200b clk200_b vss 10f  ; estimated wire load
Cw_din din vss 25f  ; estimated wire load, din spans 12 legs

* main legs, 0 and 1 also terminate on reads
xmain0 din oe term p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xmain1 din oe term p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xmain2 din oe vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xmain3 din oe vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg

* boost pairs
xboost0a din b0 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost0b din b0 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost1a din b1 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost1b din b1 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost2a din b2 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost2b din b2 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost3a din b3 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg
xboost3b din b3 vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss drv_leg

* pad monitor and boost release
xpadmon pad vref ibias_mon mon vdd vss padmon
xbst din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch
Cw_mon mon vss 2f  ; estimated wire load, the latch's two mon inverters sit at the monitor
.ends txslice
