Dobbit block measurements: serialiser latency and energy with PRBS7 words
.include @HEADER@
.include @NETLIST@

* serialiser supply, measured
vdd vdd 0 {vdd}
vss vss 0 0

* four 400 MHz phases through 50 ohm
vs_ck0 s_ck0 0 pulse(0 {vdd} @CK0@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @CK_PERIOD@)
vs_ck90 s_ck90 0 pulse(0 {vdd} @CK90@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @CK_PERIOD@)
vs_ck180 s_ck180 0 pulse(0 {vdd} @CK180@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @CK_PERIOD@)
vs_ck270 s_ck270 0 pulse(0 {vdd} @CK270@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @CK_PERIOD@)
r_ck0 s_ck0 ck0 50
r_ck90 s_ck90 ck90 50
r_ck180 s_ck180 ck180 50
r_ck270 s_ck270 ck270 50

* words from the logic, launched on clk200
@WORDS@

* clock division and serialiser, as in the transmit slice
xckdiv ck0 clk200 clk200_b vdd vss ckdiv
xser0 d0 d4 clk200 q0 vdd vss ser2
xser1 d1 d5 clk200 q1 vdd vss ser2
xser2 d2 d6 clk200 q2 vdd vss ser2
xser3 d3 d7 clk200 q3 vdd vss ser2
xser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss ser4
cw_clk200 clk200 vss 30f  ; estimated wire load, clock to the logic
cw_clk200b clk200_b vss 10f  ; estimated wire load
cw_din din vss 25f  ; estimated wire load, din spans 12 legs

* din load: the d inputs of 12 legs and of the boost latch
cdin_gates din vss 150f

* ckdiv has no reset: start it so that clk200 rises on the first ck0 edge
.ic v(xckdiv.slave)=0

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ck0) v(clk200) v(din) i(vdd)
tran 10p @STOP@ 0 40p
wrdata @WAVE@ v(ck0) v(clk200) v(din) i(vdd)
.endc
.end
