.subckt drv_leg d oe term p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss

* data buffers
Xdb_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; small, so d stays near 4 fF per leg
Xdb_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=3.16  ; small, so d stays near 4 fF per leg
Xdup_n d_up d_b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=0.5075 ps=7.58 pd=4.66  ; fast fall, the pull-up lets go first
Xdup_p d_up d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 as=0.551 ad=0.2755 ps=4.38 pd=3.06  ; slow rise sets the rising pad edge and comes after the pull-down is off
Xddn_n d_dn d_b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38  ; slow fall sets the falling pad edge and comes after the pull-up is off
Xddn_p d_dn d_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=6.16  ; fast rise, the pull-down lets go first

* enables, oe on the fast path
Xoeb_n oe_b oe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=0.58 ps=8.58 pd=5.16  ; drives the 20 um oai gates on the oe turn-on edge
Xoeb_p oe_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=0.58 ps=8.58 pd=5.16  ; release edge of the pull-down
Xtb_n term_b term vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static
Xtb_p term_b term vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static

* gp = !(oe.d + term)
Xgp_n1 gp oe gpx vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; oe next to the output; discharges about 100 fF of gate in one stage
Xgp_n2 gpx d_up vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; same width as gp_n1 for the two-high stack
Xgp_n3 gp term vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; term is static, only needs to hold gp low
Xgp_p1 gp oe gpy vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; oe release; wider costs oe input capacitance
Xgp_p2 gp d_up gpy vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=2.32 ps=32.58 pd=17.16  ; data turn-off of the pull-up, beats the pull-down turn-on
Xgp_p3 gpy term vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; shared by both branches, on whenever term is low

* gn = oe.!d + term
Xgn_p1 gn oe_b gnx vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; two-high stack charges about 60 fF of gate
Xgn_p2 gnx d_dn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; two-high stack charges about 60 fF of gate
Xgn_p3 gn term_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; term is static, only needs to hold gn high
Xgn_n1 gn oe_b gny vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; pull-down release on oe
Xgn_n2 gn d_dn gny vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; pull-down turn-off on data
Xgn_n3 gny term_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; shared by both branches, on whenever term is low

* base segment, always enabled
Xupb dub gp vdd vdd sky130_fd_pr__pfet_01v8 w=36.9 l=0.15 as=10.7 ad=5.35 ps=74.38 pd=38.06  ; 50 units, 30% of the base resistance
Xdnb ddb gn vss vss sky130_fd_pr__nfet_01v8 w=13.06 l=0.15 as=3.787 ad=1.894 ps=26.7 pd=14.22  ; 50 units, 20% of the base resistance
Xrub pad dub vss sky130_fd_pr__res_high_po w=2.85 l=0.65  ; about 217 ohm with the head, 70% of the base
Xrdb pad ddb vss sky130_fd_pr__res_high_po w=2.85 l=0.92  ; about 248 ohm with the head, 80% of the base

* segment 0 (1 unit)
Xpb0_n pb0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb0_p pb0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb0_n nb0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb0_p nb0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp0_n gp0 p0 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgp0_p gp0 pb0 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_p0 gp0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn0_n gn0 n0 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgn0_p gn0 nb0 gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_n0 gn0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup0 du0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 as=0.2146 ad=0.2146 ps=2.06 pd=2.06  ; 1 unit, 30% of the segment resistance
Xdn0 dd0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; 1 unit; l=0.24 because w is at its minimum
Xru0 pad du0 vss sky130_fd_pr__res_high_po w=0.35 l=9.92  ; about 10850 ohm with the head, 70% of the segment
Xrd0 pad dd0 vss sky130_fd_pr__res_high_po w=0.35 l=11.48  ; about 12400 ohm with the head, 80% of the segment

* segment 1 (2 units)
Xpb1_n pb1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb1_p pb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb1_n nb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb1_p nb1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp1_n gp1 p1 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgp1_p gp1 pb1 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_p1 gp1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn1_n gn1 n1 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgn1_p gn1 nb1 gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_n1 gn1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup1 du1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.15 as=0.4292 ad=0.2146 ps=3.54 pd=2.64  ; 2 units, 30% of the segment resistance
Xdn1 dd1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62  ; 2 units, 20% of the segment resistance
Xru1 pad du1 vss sky130_fd_pr__res_high_po w=0.35 l=4.48  ; about 5425 ohm with the head, 70% of the segment
Xrd1 pad dd1 vss sky130_fd_pr__res_high_po w=0.35 l=5.25  ; about 6200 ohm with the head, 80% of the segment

* segment 2 (4 units)
Xpb2_n pb2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb2_p pb2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb2_n nb2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb2_p nb2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp2_n gp2 p2 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgp2_p gp2 pb2 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_p2 gp2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn2_n gn2 n2 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgn2_p gn2 nb2 gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_n2 gn2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup2 du2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=0.15 as=0.8555 ad=0.4278 ps=6.48 pd=4.11  ; 4 units, 30% of the segment resistance
Xdn2 dd2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 as=0.3045 ad=0.3045 ps=2.68 pd=2.68  ; 4 units, 20% of the segment resistance
Xru2 pad du2 vss sky130_fd_pr__res_high_po w=0.35 l=1.76  ; about 2712 ohm with the head, 70% of the segment
Xrd2 pad dd2 vss sky130_fd_pr__res_high_po w=0.35 l=2.14  ; about 3100 ohm with the head, 80% of the segment

* segment 3 (8 units)
Xpb3_n pb3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb3_p pb3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb3_n nb3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb3_p nb3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp3_n gp3 p3 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgp3_p gp3 pb3 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_p3 gp3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn3_n gn3 n3 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgn3_p gn3 nb3 gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_n3 gn3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup3 du3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 as=1.711 ad=0.8555 ps=12.38 pd=7.06  ; 8 units, 30% of the segment resistance
Xdn3 dd3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=2.09 l=0.15 as=0.6061 ad=0.303 ps=4.76 pd=3.25  ; 8 units, 20% of the segment resistance
Xru3 pad du3 vss sky130_fd_pr__res_high_po w=0.69 l=1.76  ; about 1356 ohm with the head, 70% of the segment
Xrd3 pad dd3 vss sky130_fd_pr__res_high_po w=0.69 l=2.17  ; about 1550 ohm with the head, 80% of the segment

* segment 4 (16 units)
Xpb4_n pb4 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb4_p pb4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb4_n nb4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb4_p nb4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp4_n gp4 p4 gp vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 as=0.1711 ad=0.1711 ps=1.76 pd=1.76  ; small on purpose, the RC staggers turn-on
Xtgp4_p gp4 pb4 gp vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 as=0.1711 ad=0.1711 ps=1.76 pd=1.76  ; small on purpose, the RC staggers turn-on
Xpark_p4 gp4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn4_n gn4 n4 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xtgn4_p gn4 nb4 gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; small on purpose, the RC staggers turn-on
Xpark_n4 gn4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup4 du4 gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.15 as=3.422 ad=1.711 ps=24.18 pd=12.96  ; 16 units, 30% of the segment resistance
Xdn4 dd4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=4.18 l=0.15 as=1.212 ad=0.6061 ps=8.94 pd=5.34  ; 16 units, 20% of the segment resistance
Xru4 pad du4 vss sky130_fd_pr__res_high_po w=1.41 l=1.73  ; about 678 ohm with the head, 70% of the segment
Xrd4 pad dd4 vss sky130_fd_pr__res_high_po w=1.41 l=2.15  ; about 775 ohm with the head, 80% of the segment

* segment 5 (32 units)
Xpb5_n pb5 p5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xpb5_p pb5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb5_n nb5 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xnb5_p nb5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum
Xtgp5_n gp5 p5 gp vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 as=0.3422 ad=0.3422 ps=2.94 pd=2.94  ; small on purpose, the RC staggers turn-on
Xtgp5_p gp5 pb5 gp vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 as=0.3422 ad=0.3422 ps=2.94 pd=2.94  ; small on purpose, the RC staggers turn-on
Xpark_p5 gp5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate high while p is low
Xtgn5_n gn5 n5 gn vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  ; small on purpose, the RC staggers turn-on
Xtgn5_p gn5 nb5 gn vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84  ; small on purpose, the RC staggers turn-on
Xpark_n5 gn5 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, holds the gate low while n is low
Xup5 du5 gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=23.6 l=0.15 as=6.844 ad=3.422 ps=47.78 pd=24.76  ; 32 units, 30% of the segment resistance
Xdn5 dd5 gn5 vss vss sky130_fd_pr__nfet_01v8 w=8.36 l=0.15 as=2.424 ad=1.212 ps=17.3 pd=9.52  ; 32 units, 20% of the segment resistance
Xru5 pad du5 vss sky130_fd_pr__res_high_po w=2.85 l=1.72  ; about 339 ohm with the head, 70% of the segment
Xrd5 pad dd5 vss sky130_fd_pr__res_high_po w=2.85 l=2.14  ; about 388 ohm with the head, 80% of the segment

Cw_gp gp vss 5f  ; estimated wire load
Cw_gn gn vss 4f  ; estimated wire load
Cw_pad pad vss 4f  ; estimated wire load
.ends
