* 1:4 deserialiser with parallel load
.subckt deser4 d clk ld q0 q1 q2 q3 vdd vss

* local clock
Xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; first stage keeps the clk pin light
Xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives 14 gate pairs of seven flops
Xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; balanced with the nfet

* load select sampled like data
Xldn_n ldn ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives four select gates
Xldn_p ldn ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xldp_n ldp ldn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; true select from the same edge as ldn
Xldp_p ldp ldn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet

* shift chain, s0 holds the newest bit
Xs0_tm_n d ckn s0_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate, light load on the slicer output
Xs0_tm_p d ckp s0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs0_im_n s0_m2 s0_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xs0_im_p s0_m2 s0_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xs0_fm_n s0_mf s0_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xs0_fm_p s0_mf s0_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs0_km_n s0_mf ckp s0_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xs0_km_p s0_mf ckn s0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xs0_ts_n s0_m2 ckp s0_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xs0_ts_p s0_m2 ckn s0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs0_io_n s0 s0_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xs0_io_p s0 s0_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xs0_fs_n s0n s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs0_fs_p s0n s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs0_ks_n s0n ckn s0_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xs0_ks_p s0n ckp s0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xs1_tm_n s0 ckn s1_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate
Xs1_tm_p s0 ckp s1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs1_im_n s1_m2 s1_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xs1_im_p s1_m2 s1_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xs1_fm_n s1_mf s1_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xs1_fm_p s1_mf s1_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs1_km_n s1_mf ckp s1_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xs1_km_p s1_mf ckn s1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xs1_ts_n s1_m2 ckp s1_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xs1_ts_p s1_m2 ckn s1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs1_io_n s1 s1_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xs1_io_p s1 s1_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xs1_fs_n s1n s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs1_fs_p s1n s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs1_ks_n s1n ckn s1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xs1_ks_p s1n ckp s1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xs2_tm_n s1 ckn s2_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate
Xs2_tm_p s1 ckp s2_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs2_im_n s2_m2 s2_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xs2_im_p s2_m2 s2_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xs2_fm_n s2_mf s2_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xs2_fm_p s2_mf s2_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs2_km_n s2_mf ckp s2_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xs2_km_p s2_mf ckn s2_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xs2_ts_n s2_m2 ckp s2_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xs2_ts_p s2_m2 ckn s2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xs2_io_n s2 s2_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xs2_io_p s2 s2_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xs2_fs_n s2n s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs2_fs_p s2n s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xs2_ks_n s2n ckn s2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xs2_ks_p s2n ckp s2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate

* output registers recirculate unless ld is high
Xmx3_ld_n d ldp mx3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; load path, same as a flop gate
Xmx3_ld_p d ldn mx3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xmx3_hd_n q3 ldn mx3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; hold path, same as the load path
Xmx3_hd_p q3 ldp mx3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo3_tm_n mx3 ckn o3_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate after the select
Xo3_tm_p mx3 ckp o3_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo3_im_n o3_m2 o3_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xo3_im_p o3_m2 o3_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xo3_fm_n o3_mf o3_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xo3_fm_p o3_mf o3_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo3_km_n o3_mf ckp o3_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xo3_km_p o3_mf ckn o3_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xo3_ts_n o3_m2 ckp o3_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xo3_ts_p o3_m2 ckn o3_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo3_io_n q3 o3_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xo3_io_p q3 o3_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xo3_fs_n q3n q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo3_fs_p q3n q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo3_ks_n q3n ckn o3_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xo3_ks_p q3n ckp o3_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xmx2_ld_n s0 ldp mx2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; load path, same as a flop gate
Xmx2_ld_p s0 ldn mx2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xmx2_hd_n q2 ldn mx2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; hold path, same as the load path
Xmx2_hd_p q2 ldp mx2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo2_tm_n mx2 ckn o2_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate after the select
Xo2_tm_p mx2 ckp o2_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo2_im_n o2_m2 o2_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xo2_im_p o2_m2 o2_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xo2_fm_n o2_mf o2_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xo2_fm_p o2_mf o2_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo2_km_n o2_mf ckp o2_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xo2_km_p o2_mf ckn o2_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xo2_ts_n o2_m2 ckp o2_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xo2_ts_p o2_m2 ckn o2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo2_io_n q2 o2_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xo2_io_p q2 o2_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xo2_fs_n q2n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo2_fs_p q2n q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo2_ks_n q2n ckn o2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xo2_ks_p q2n ckp o2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xmx1_ld_n s1 ldp mx1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; load path, same as a flop gate
Xmx1_ld_p s1 ldn mx1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xmx1_hd_n q1 ldn mx1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; hold path, same as the load path
Xmx1_hd_p q1 ldp mx1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo1_tm_n mx1 ckn o1_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate after the select
Xo1_tm_p mx1 ckp o1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo1_im_n o1_m2 o1_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xo1_im_p o1_m2 o1_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xo1_fm_n o1_mf o1_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xo1_fm_p o1_mf o1_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo1_km_n o1_mf ckp o1_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xo1_km_p o1_mf ckn o1_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xo1_ts_n o1_m2 ckp o1_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xo1_ts_p o1_m2 ckn o1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo1_io_n q1 o1_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xo1_io_p q1 o1_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xo1_fs_n q1n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo1_fs_p q1n q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo1_ks_n q1n ckn o1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xo1_ks_p q1n ckp o1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xmx0_ld_n s2 ldp mx0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; load path, same as a flop gate
Xmx0_ld_p s2 ldn mx0 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xmx0_hd_n q0 ldn mx0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; hold path, same as the load path
Xmx0_hd_p q0 ldp mx0 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo0_tm_n mx0 ckn o0_m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; small gate after the select
Xo0_tm_p mx0 ckp o0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo0_im_n o0_m2 o0_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; master inverter, drives the slave gate
Xo0_im_p o0_m2 o0_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xo0_fm_n o0_mf o0_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback, never fights the input gate
Xo0_fm_p o0_mf o0_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo0_km_n o0_mf ckp o0_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the master
Xo0_km_p o0_mf ckn o0_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate
Xo0_ts_n o0_m2 ckp o0_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; slave gate, same as the master gate
Xo0_ts_p o0_m2 ckn o0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; pfet half of the gate
Xo0_io_n q0 o0_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the next stage or an output
Xo0_io_p q0 o0_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; balanced with the nfet
Xo0_fs_n q0n q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo0_fs_p q0n q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum feedback
Xo0_ks_n q0n ckn o0_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, only holds the slave
Xo0_ks_p q0n ckp o0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pfet half of the gate

Cw_q0 q0 vss 3f ; estimated wire load
Cw_q1 q1 vss 3f ; estimated wire load
Cw_q2 q2 vss 3f ; estimated wire load
Cw_q3 q3 vss 3f ; estimated wire load
Cw_ckp ckp vss 3f ; estimated wire load
Cw_ckn ckn vss 3f ; estimated wire load
.ends
