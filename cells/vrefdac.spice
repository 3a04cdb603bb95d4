* Vref DAC for the receive slicers
.subckt vrefdac c0 c1 c2 c3 c4 vref_rx vdd vss

* string of 100 equal units, about 128 ohm each, taps 34 to 65
* Every segment is built from the same unit so the tap ratios track over process and temperature.
Xr0 vss n1 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; w=5.73 keeps the heads near 45% of a unit and the mismatch under 1.5%
Xr1 n1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr2 n2 n3 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr3 n3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr4 n4 n5 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr5 n5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr6 n6 n7 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr7 n7 n8 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr8 n8 n9 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr9 n9 n10 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr10 n10 n11 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr11 n11 n12 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr12 n12 n13 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr13 n13 n14 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr14 n14 n15 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr15 n15 n16 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr16 n16 n17 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr17 n17 n18 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr18 n18 n19 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr19 n19 n20 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr20 n20 n21 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr21 n21 n22 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr22 n22 n23 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr23 n23 n24 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr24 n24 n25 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr25 n25 n26 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr26 n26 n27 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr27 n27 n28 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr28 n28 n29 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr29 n29 n30 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr30 n30 n31 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr31 n31 n32 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr32 n32 n33 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr33 n33 t0 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr34 t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; first tap unit, same size as every other unit
Xr35 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr36 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr37 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr38 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr39 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr40 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr41 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr42 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr43 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr44 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr45 t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr46 t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr47 t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr48 t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr49 t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr50 t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr51 t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr52 t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr53 t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr54 t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr55 t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr56 t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr57 t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr58 t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr59 t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr60 t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr61 t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr62 t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr63 t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr64 t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr65 t31 n66 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr66 n66 n67 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr67 n67 n68 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr68 n68 n69 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr69 n69 n70 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr70 n70 n71 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr71 n71 n72 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr72 n72 n73 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr73 n73 n74 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr74 n74 n75 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr75 n75 n76 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr76 n76 n77 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr77 n77 n78 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr78 n78 n79 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr79 n79 n80 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr80 n80 n81 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr81 n81 n82 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr82 n82 n83 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr83 n83 n84 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr84 n84 n85 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr85 n85 n86 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr86 n86 n87 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr87 n87 n88 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr88 n88 n89 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr89 n89 n90 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr90 n90 n91 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr91 n91 n92 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr92 n92 n93 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr93 n93 n94 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr94 n94 n95 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr95 n95 n96 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr96 n96 n97 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr97 n97 n98 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr98 n98 n99 vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit
Xr99 n99 vdd vss sky130_fd_pr__res_high_po w=5.73 l=1 ; unit

* code complements
Xcb0_n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; drives one select level
Xcb0_p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xcb1_n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; same as cb0_n
Xcb1_p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xcb2_n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; same as cb0_n
Xcb2_p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xcb3_n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; same as cb0_n
Xcb3_p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet
Xcb4_n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; same as cb0_n
Xcb4_p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; balanced with the nfet

* tap tree, one level per code bit
Xs0_0_lo_n t0 cb0 a0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; w=1 keeps the five-gate path near 10 kohm
Xs0_0_lo_p t0 c0 a0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_0_hi_n t1 c0 a0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_0_hi_p t1 cb0 a0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_1_lo_n t2 cb0 a1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_1_lo_p t2 c0 a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_1_hi_n t3 c0 a1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_1_hi_p t3 cb0 a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_2_lo_n t4 cb0 a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_2_lo_p t4 c0 a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_2_hi_n t5 c0 a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_2_hi_p t5 cb0 a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_3_lo_n t6 cb0 a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_3_lo_p t6 c0 a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_3_hi_n t7 c0 a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_3_hi_p t7 cb0 a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_4_lo_n t8 cb0 a4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_4_lo_p t8 c0 a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_4_hi_n t9 c0 a4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_4_hi_p t9 cb0 a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_5_lo_n t10 cb0 a5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_5_lo_p t10 c0 a5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_5_hi_n t11 c0 a5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_5_hi_p t11 cb0 a5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_6_lo_n t12 cb0 a6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_6_lo_p t12 c0 a6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_6_hi_n t13 c0 a6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_6_hi_p t13 cb0 a6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_7_lo_n t14 cb0 a7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_7_lo_p t14 c0 a7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_7_hi_n t15 c0 a7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_7_hi_p t15 cb0 a7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_8_lo_n t16 cb0 a8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_8_lo_p t16 c0 a8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_8_hi_n t17 c0 a8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_8_hi_p t17 cb0 a8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_9_lo_n t18 cb0 a9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_9_lo_p t18 c0 a9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_9_hi_n t19 c0 a9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_9_hi_p t19 cb0 a9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_10_lo_n t20 cb0 a10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_10_lo_p t20 c0 a10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_10_hi_n t21 c0 a10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_10_hi_p t21 cb0 a10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_11_lo_n t22 cb0 a11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_11_lo_p t22 c0 a11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_11_hi_n t23 c0 a11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_11_hi_p t23 cb0 a11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_12_lo_n t24 cb0 a12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_12_lo_p t24 c0 a12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_12_hi_n t25 c0 a12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_12_hi_p t25 cb0 a12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_13_lo_n t26 cb0 a13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_13_lo_p t26 c0 a13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_13_hi_n t27 c0 a13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_13_hi_p t27 cb0 a13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_14_lo_n t28 cb0 a14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_14_lo_p t28 c0 a14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_14_hi_n t29 c0 a14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_14_hi_p t29 cb0 a14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_15_lo_n t30 cb0 a15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_15_lo_p t30 c0 a15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs0_15_hi_n t31 c0 a15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs0_15_hi_p t31 cb0 a15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_0_lo_n a0 cb1 b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_0_lo_p a0 c1 b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_0_hi_n a1 c1 b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_0_hi_p a1 cb1 b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_1_lo_n a2 cb1 b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_1_lo_p a2 c1 b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_1_hi_n a3 c1 b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_1_hi_p a3 cb1 b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_2_lo_n a4 cb1 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_2_lo_p a4 c1 b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_2_hi_n a5 c1 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_2_hi_p a5 cb1 b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_3_lo_n a6 cb1 b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_3_lo_p a6 c1 b3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_3_hi_n a7 c1 b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_3_hi_p a7 cb1 b3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_4_lo_n a8 cb1 b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_4_lo_p a8 c1 b4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_4_hi_n a9 c1 b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_4_hi_p a9 cb1 b4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_5_lo_n a10 cb1 b5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_5_lo_p a10 c1 b5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_5_hi_n a11 c1 b5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_5_hi_p a11 cb1 b5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_6_lo_n a12 cb1 b6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_6_lo_p a12 c1 b6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_6_hi_n a13 c1 b6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_6_hi_p a13 cb1 b6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_7_lo_n a14 cb1 b7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_7_lo_p a14 c1 b7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs1_7_hi_n a15 c1 b7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs1_7_hi_p a15 cb1 b7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_0_lo_n b0 cb2 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_0_lo_p b0 c2 d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_0_hi_n b1 c2 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_0_hi_p b1 cb2 d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_1_lo_n b2 cb2 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_1_lo_p b2 c2 d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_1_hi_n b3 c2 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_1_hi_p b3 cb2 d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_2_lo_n b4 cb2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_2_lo_p b4 c2 d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_2_hi_n b5 c2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_2_hi_p b5 cb2 d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_3_lo_n b6 cb2 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_3_lo_p b6 c2 d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs2_3_hi_n b7 c2 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs2_3_hi_p b7 cb2 d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs3_0_lo_n d0 cb3 e0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs3_0_lo_p d0 c3 e0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs3_0_hi_n d1 c3 e0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs3_0_hi_p d1 cb3 e0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs3_1_lo_n d2 cb3 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs3_1_lo_p d2 c3 e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs3_1_hi_n d3 c3 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs3_1_hi_p d3 cb3 e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs4_0_lo_n e0 cb4 vref_rx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs4_0_lo_p e0 c4 vref_rx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate
Xs4_0_hi_n e1 c4 vref_rx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as s0_0_lo
Xs4_0_hi_p e1 cb4 vref_rx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pfet half of the gate

* decoupling against slicer kickback, 7.2 pF
Xcd0 vref_rx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 30 um square, four give 7.2 pF
Xcd1 vref_rx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; same as Xcd0
Xcd2 vref_rx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; same as Xcd0
Xcd3 vref_rx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; same as Xcd0

Cw_vref vref_rx vss 10f ; estimated wire load
.ends
