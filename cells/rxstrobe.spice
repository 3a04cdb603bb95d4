.subckt rxstrobe dqs vref ibias gate dqs_o vdd vss

* bias
Xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; diode for the 50 uA from the bias block
Xbm ntail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; 4x mirror, 200 uA floor under the self-biased tail

* complementary self-biased amplifier
Xn1 amp dqs ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; low Vt for gm at a 0.9 V input
Xn2 sb vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; matches Xn1
Xp1 amp dqs ptail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; 3x Xn1 to balance the lvt pull-down
Xp2 sb vref ptail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; matches Xp1
Xnt ntail sb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; tail, 2x Xn1
Xpt ptail sb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58  ; tail, sized with Xp1 for sb near mid-rail

* gate inverter
Xgn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, gate has about 1 UI to settle
Xgp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, gate has about 1 UI to settle

* output nor
Xon dqs_o amp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; fall edge, sized with Xop for equal edges into dly
Xoh dqs_o gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; holds dqs_o low, never switches in a burst
Xog nor_x gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; series switch, 2x Xop so the stack costs little; gate_b is static
Xop dqs_o amp nor_x vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; rise edge, sets the threshold with Xon
Cw_amp amp vss 1f  ; estimated wire load
Cw_dqs_o dqs_o vss 3f  ; estimated wire load
.ends rxstrobe
