* Input select and swap for the zq calibration comparator
.subckt zqswap zq mid vref sel swap inp inn vdd vss

* select and swap inverses
Xselb_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xselb_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum
Xswpb_n swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xswpb_p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum

* compared node: zq pin (sel low) or pull-down midpoint (sel high)
Xzq_n node sel_b zq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; about 2 kohm with its pfet at vdd/2, settles the slicer input in 0.1 ns
Xzq_p node sel zq vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; twice the nfet for hole mobility
Xmid_n node sel mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; same as Xzq_n
Xmid_p node sel_b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same as Xzq_p

* vref passes an always-on gate so that both slicer inputs see the same series resistance
Xref_n vref_i vdd vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; copy of the select gate
Xref_p vref_i vss vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; copy of the select gate

* straight: node to inp, vref to inn
Xsp_n inp swap_b node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; same as the select gate
Xsp_p inp swap node vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same as the select gate
Xsn_n inn swap_b vref_i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; same as the select gate
Xsn_p inn swap vref_i vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same as the select gate

* swapped: vref to inp, node to inn
Xwp_n inp swap vref_i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; same as the select gate
Xwp_p inp swap_b vref_i vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same as the select gate
Xwn_n inn swap node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; same as the select gate
Xwn_p inn swap_b node vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same as the select gate

* Each slicer input holds about 200 fF, so that the kickback drawn through about 2 kohm of gate
* moves both inputs alike. Without it, 20 mismatch samples at typical moved the trip by up to
* 8.7 mV in a way that the swap does not cancel.
Xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; about 200 fF, settles through the gate in 0.4 ns
Xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; matched to Xcinp

Cw_node node vss 3f  ; estimated wire load
Cw_vref_i vref_i vss 3f  ; estimated wire load
Cw_inp inp vss 2f  ; estimated wire load
Cw_inn inn vss 2f  ; estimated wire load
.ends
