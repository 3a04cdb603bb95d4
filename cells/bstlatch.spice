* Boost latch: each din edge sets it, the delayed mon agreeing with din resets it
.subckt bstlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss

* input buffer
Xdinvn din_b din vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; loads din with one gate
Xdinvp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* set timing
* The set edge is held back by about 230 ps at typical. Without it the fixed part of the loop
* alone gives more than 1 UI of boost at the slow corner, because the leg predriver and the pad
* crossing are on the release path only.
Xhold1n hold1 din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum devices, the most delay for the area
Xhold1p hold1 din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xhold2n hold2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xhold2p hold2 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xhold3n hold3 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xhold3p hold3 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xhold4n hold4 hold3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xhold4p hold4 hold3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xearlyn early_x hold4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; drives the set and agree gates
Xearlyp early_x hold4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xedge1n edge1 hold4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; seven stages give a set pulse of about 350 ps at typical
Xedge1p edge1 hold4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge2n edge2 edge1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge2p edge2 edge1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge3n edge3 edge2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge3p edge3 edge2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge4n edge4 edge3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge4p edge4 edge3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge5n edge5 edge4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge5p edge5 edge4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge6n edge6 edge5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge6p edge6 edge5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge7n late edge6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xedge7p late edge6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xedge8n late_b late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; drives the set gate
Xedge8p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* set pulse, low while the held edge and late differ
Xsetn1 set_b early_x setx1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; two-high stacks, about 60 ps into the latch
Xsetn2 setx1 late_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xsetn3 set_b hold4 setx2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xsetn4 setx2 late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xsetp1 setx3 early_x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xsetp2 setx3 late_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xsetp3 set_b hold4 setx3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xsetp4 set_b late setx3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* release code complements
Xrinv0n r0_b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xrinv0p r0_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xrinv1n r1_b r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xrinv1p r1_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xrinv2n r2_b r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xrinv2p r2_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* one-hot tap select
Xdec0n1 pick0_b r0_b dec0x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static decode, the code only changes between bursts
Xdec0n2 dec0x1 r1_b dec0x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0n3 dec0x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0p1 pick0_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0p2 pick0_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0p3 pick0_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0n pick0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec0p pick0 pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec1n1 pick1_b r0 dec1x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1n2 dec1x1 r1_b dec1x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1n3 dec1x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1p1 pick1_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1p2 pick1_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1p3 pick1_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1n pick1 pick1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec1p pick1 pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec2n1 pick2_b r0_b dec2x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2n2 dec2x1 r1 dec2x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2n3 dec2x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2p1 pick2_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2p2 pick2_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2p3 pick2_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2n pick2 pick2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec2p pick2 pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec3n1 pick3_b r0 dec3x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3n2 dec3x1 r1 dec3x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3n3 dec3x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3p1 pick3_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3p2 pick3_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3p3 pick3_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3n pick3 pick3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec3p pick3 pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec4n1 pick4_b r0_b dec4x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4n2 dec4x1 r1_b dec4x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4n3 dec4x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4p1 pick4_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4p2 pick4_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4p3 pick4_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4n pick4 pick4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec4p pick4 pick4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec5n1 pick5_b r0 dec5x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5n2 dec5x1 r1_b dec5x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5n3 dec5x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5p1 pick5_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5p2 pick5_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5p3 pick5_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5n pick5 pick5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec5p pick5 pick5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec6n1 pick6_b r0_b dec6x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6n2 dec6x1 r1 dec6x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6n3 dec6x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6p1 pick6_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6p2 pick6_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6p3 pick6_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6n pick6 pick6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec6p pick6 pick6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xdec7n1 pick7_b r0 dec7x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7n2 dec7x1 r1 dec7x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7n3 dec7x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7p1 pick7_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7p2 pick7_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7p3 pick7_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7n pick7 pick7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xdec7p pick7 pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* release delay line, a tap every two inverters
Xunit1an unit1_b mon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit1ap unit1_b mon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit1bn unit1 unit1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit1bp unit1 unit1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit2an unit2_b unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit2ap unit2_b unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit2bn unit2 unit2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit2bp unit2 unit2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit3an unit3_b unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit3ap unit3_b unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit3bn unit3 unit3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit3bp unit3 unit3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit4an unit4_b unit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit4ap unit4_b unit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit4bn unit4 unit4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit4bp unit4 unit4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit5an unit5_b unit4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit5ap unit5_b unit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit5bn unit5 unit5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit5bp unit5 unit5_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit6an unit6_b unit5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit6ap unit6_b unit5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit6bn unit6 unit6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit6bp unit6 unit6_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xunit7an unit7_b unit6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xunit7ap unit7_b unit6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xunit7bn unit7 unit7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xunit7bp unit7 unit7_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tap multiplexer
Xtap0n late_mon pick0 mon vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; every tap sees the same gate and node, so steps stay equal
Xtap0p late_mon pick0_b mon vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap1n late_mon pick1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap1p late_mon pick1_b unit1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap2n late_mon pick2 unit2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap2p late_mon pick2_b unit2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap3n late_mon pick3 unit3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap3p late_mon pick3_b unit3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap4n late_mon pick4 unit4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap4p late_mon pick4_b unit4 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap5n late_mon pick5 unit5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap5p late_mon pick5_b unit5 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap6n late_mon pick6 unit6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap6p late_mon pick6_b unit6 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xtap7n late_mon pick7 unit7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xtap7p late_mon pick7_b unit7 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xlatemonn late_mon_b late_mon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives the agree gate
Xlatemonp late_mon_b late_mon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* agree, high once late_mon matches the held din
* We compare a copy of din taken two stages before the end of the set pulse, not din itself.
* The release comes more than 1 UI after the din edge, when din may already carry the next bit,
* and this copy keeps the comparison on the bit that set the latch for as long as possible.
Xagreen1 agree edge5 agreex1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; larger than the set gate, its edge ends the boost
Xagreen2 agreex1 late_mon_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xagreen3 agree edge6 agreex2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xagreen4 agreex2 late_mon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xagreep1 agreex3 edge5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xagreep2 agreex3 late_mon_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xagreep3 agree edge6 agreex3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xagreep4 agree late_mon agreex3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* set-dominant latch, state = !((state_b + agree).set_b)
Xlatn1 state state_b latx1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds the state only
Xlatn2 state agree latx1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; reset, one stack below the output
Xlatn3 latx1 set_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xlatp1 latx2 state_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlatp2 state agree latx2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlatp3 state set_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; set pulls state up in one device, so set wins
Xlatqn state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; feedback only
Xlatqp state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* pair gating and drivers
Xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xeninvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xenbufn enable en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives four gates
Xenbufp enable en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xgate0n1 pair0_b state gate0x1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; nand3, state on top for the fastest edge
Xgate0n2 gate0x1 enable gate0x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate0n3 gate0x2 s0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate0p1 pair0_b state vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate0p2 pair0_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate0p3 pair0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xout0n b0 pair0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; oe of two legs, about 50 fF
Xout0p b0 pair0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6

Xgate1n1 pair1_b state gate1x1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate1n2 gate1x1 enable gate1x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate1n3 gate1x2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate1p1 pair1_b state vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate1p2 pair1_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate1p3 pair1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xout1n b1 pair1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xout1p b1 pair1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6

Xgate2n1 pair2_b state gate2x1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate2n2 gate2x1 enable gate2x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate2n3 gate2x2 s2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate2p1 pair2_b state vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate2p2 pair2_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate2p3 pair2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xout2n b2 pair2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xout2p b2 pair2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6

Xgate3n1 pair3_b state gate3x1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate3n2 gate3x1 enable gate3x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate3n3 gate3x2 s3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate3p1 pair3_b state vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate3p2 pair3_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xgate3p3 pair3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
Xout3n b3 pair3_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xout3p b3 pair3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6

Cw_mon mon vss 1f  ; estimated wire load
Cw_late_mon late_mon vss 1f  ; estimated wire load
Cw_state state vss 3f  ; estimated wire load
Cw_b0 b0 vss 5f  ; estimated wire load
Cw_b1 b1 vss 5f  ; estimated wire load
Cw_b2 b2 vss 5f  ; estimated wire load
Cw_b3 b3 vss 5f  ; estimated wire load
.ends
