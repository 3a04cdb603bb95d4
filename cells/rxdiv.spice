* Divide-by-4 strobe counter, held in reset while en is low
.subckt rxdiv clk en clk4 clk4d vdd vss

* local clock
Xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; first stage keeps the clk pin light
Xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives four gate pairs of two flops
Xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet

* two-bit Johnson counter, a takes not b and b takes a
* Only one bit changes per edge, so the decode below cannot glitch.
Xa_tm_n bn ckn a_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small input gate
Xa_tm_p bn ckp a_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xa_gm_na a_m2 a_m1 a_xm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; forces the master high while en is low
Xa_gm_nb a_xm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xa_gm_pa a_m2 a_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xa_gm_pb a_m2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xa_fm_n a_mf a_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xa_fm_p a_mf a_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xa_km_n a_mf ckp a_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xa_km_p a_mf ckn a_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xa_ts_n a_m2 ckp a_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xa_ts_p a_m2 ckn a_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xa_io_n a a_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the other flop and the decode
Xa_io_p a a_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xa_gs_na an a a_xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds the slave and clears it while en is low
Xa_gs_nb a_xs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xa_gs_pa an a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xa_gs_pb an en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xa_ks_n an ckn a_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xa_ks_p an ckp a_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xb_tm_n a ckn b_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small input gate
Xb_tm_p a ckp b_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xb_gm_na b_m2 b_m1 b_xm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; forces the master high while en is low
Xb_gm_nb b_xm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xb_gm_pa b_m2 b_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xb_gm_pb b_m2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xb_fm_n b_mf b_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xb_fm_p b_mf b_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xb_km_n b_mf ckp b_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xb_km_p b_mf ckn b_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xb_ts_n b_m2 ckp b_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xb_ts_p b_m2 ckn b_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xb_io_n b b_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the other flop and the decode
Xb_io_p b b_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xb_gs_na bn b b_xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; also drives the a input and the decode
Xb_gs_nb b_xs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xb_gs_pa bn b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xb_gs_pb bn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xb_ks_n bn ckn b_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xb_ks_p bn ckp b_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate

* decode count 3 (a low, b high)
Xdec_pa dec_m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up, twice the nfet
Xdec_pb dec bn dec_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up
Xdec_na dec a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; parallel pull-down
Xdec_nb dec bn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; parallel pull-down
Xbuf1_n dec_n dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; first buffer stage
Xbuf1_p dec_n dec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xbuf2_n clk4 dec_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives ld of both deserialisers and the pointer logic
Xbuf2_p clk4 dec_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; balanced with the nfet

* FIFO write clock
* clk4d is clk4 retimed by the same strobe edge that loads deser4, through a clock buffer and flop
* built like those of deser4, then delayed past the logic's setup. We cannot wait for a later edge
* because the last load of a burst is on its last strobe edge. The flop has its own clock buffer so
* the counter's clock, and with it clk4, sees no extra load.
Xwckn_n wckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same first stage as in deser4
Xwckn_p wckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xwckp_n wckp wckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives one flop
Xwckp_p wckp wckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xw_tm_n clk4 wckn w_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; samples clk4 as deser4 samples ld
Xw_tm_p clk4 wckp w_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xw_gm_na w_m2 w_m1 w_xm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; forces the master high while en is low
Xw_gm_nb w_xm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xw_gm_pa w_m2 w_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xw_gm_pb w_m2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xw_fm_n w_mf w_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xw_fm_p w_mf w_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xw_km_n w_mf wckp w_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xw_km_p w_mf wckn w_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xw_ts_n w_m2 wckp w_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, as in the deser4 output flop
Xw_ts_p w_m2 wckn w_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xw_io_n w w_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the deser4 output inverter
Xw_io_p w w_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xw_gs_na wn w w_xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds the slave and clears it while en is low
Xw_gs_nb w_xs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair
Xw_gs_pa wn w vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xw_gs_pb wn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up
Xw_ks_n wn wckn w_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xw_ks_p wn wckp w_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate

* setup delay and output buffer
* The first two stages have twice the channel length for more delay per stage.
Xsd1_n sd1 w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; long channel, delay stage
Xsd1_p sd1 w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; balanced with the nfet
Xsd2_n sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; long channel, delay stage
Xsd2_p sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; balanced with the nfet
Xsd3_n sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, delay stage
Xsd3_p sd3 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; balanced with the nfet
Xsd4_n sd4 sd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, delay stage
Xsd4_p sd4 sd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; balanced with the nfet
Xsd5_n sd5 sd4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; first buffer stage
Xsd5_p sd5 sd4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; balanced with the nfet
Xsd6_n clk4d sd5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the FIFO write clock tree input
Xsd6_p clk4d sd5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; balanced with the nfet

Cw_clk4 clk4 vss 5f ; estimated wire load
Cw_ckp ckp vss 2f ; estimated wire load
Cw_ckn ckn vss 2f ; estimated wire load
Cw_wckp wckp vss 2f ; estimated wire load
Cw_wckn wckn vss 2f ; estimated wire load
Cw_w w vss 3f ; estimated wire load
Cw_clk4d clk4d vss 5f ; estimated wire load
.ends
