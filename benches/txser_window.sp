Dobbit ser2 data window: ckdiv, four ser2 and ser4, words launched at stepped offsets from clk200
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock phases as in the txser bench, first ck0 rise at 1.025 ns (50% point)
Vck0 ck0_src 0 PULSE(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Vck90 ck90_src 0 PULSE(0 {vdd} 1.625n 50p 50p 1.2n 2.5n)
Vck180 ck180_src 0 PULSE({vdd} 0 1n 50p 50p 1.2n 2.5n)
Vck270 ck270_src 0 PULSE({vdd} 0 1.625n 50p 50p 1.2n 2.5n)
Rck0 ck0_src ck0 50
Rck90 ck90_src ck90 50
Rck180 ck180_src ck180 50
Rck270 ck270_src ck270 50

* divider loaded as in the transmit slice, started so that clk200 rises on the first ck0 rise
Xckdiv ck0 clk200 clk200_b vdd vss ckdiv
Cw_clk200 clk200 vss 30f   ; estimated wire load, clock to the logic
Cw_clk200_b clk200_b vss 10f   ; estimated wire load
.ic v(xckdiv.slave)=0

* serialisers
Xser2_0 d0 d4 clk200 q0 vdd vss ser2
Xser2_1 d1 d5 clk200 q1 vdd vss ser2
Xser2_2 d2 d6 clk200 q2 vdd vss ser2
Xser2_3 d3 d7 clk200 q3 vdd vss ser2
Cw_q0 q0 vss 5f   ; estimated wire load
Cw_q1 q1 vss 5f   ; estimated wire load
Cw_q2 q2 vss 5f   ; estimated wire load
Cw_q3 q3 vss 5f   ; estimated wire load
Xser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss ser4

* din load, the d inputs of 12 drv_leg and the din input of bstlatch
Cdin_gates din vss 150f
Cw_din din vss 20f   ; estimated wire load

* words, 80 ps edges through 1 kohm as in the txser bench
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ck0) v(clk200) v(clk200_b) v(din) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 1p @STOP@ 0 4p
wrdata @WAVE@ v(ck0) v(clk200) v(clk200_b) v(din) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc

.end
