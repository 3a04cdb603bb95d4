* Boost latch: each din edge sets it, the delayed mon agreeing with din resets it
.subckt bstlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss
* We set on the din edge itself and compare the release against the current din. If the next
* edge comes while the boost is still on, it simply stays on and releases after the new crossing.

* input buffer
Xdinvn din_b din vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; drives the falling set stack and the low compare
Xdinvp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; pmos twice the nmos for equal edges
Xrefn din_ref din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static within the bit
Xrefp din_ref din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static within the bit

* set pulse length
Xtail1n tail1 din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum stages, about 250 ps of set pulse at typical
Xtail1p tail1 din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, the delay is the point
Xtail2n tail2 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, the delay is the point
Xtail2p tail2 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, the delay is the point
Xtail3n tail3 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, the delay is the point
Xtail3p tail3 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, the delay is the point

* set pulse, low while din and its delayed copy differ
* din itself drives the stack for the rising edge, so the set edge is one gate from din.
Xsetn1 set_b din setx1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; edge input next to the output
Xsetn2 setx1 tail2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same width as the stack partner
Xsetn3 set_b din_b setx2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same width as the stack partner
Xsetn4 setx2 tail3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; same width as the stack partner
Xsetp1 setx3 din vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; pull-up only ends the pulse, half strength is enough
Xsetp2 setx3 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; pull-up only ends the pulse, half strength is enough
Xsetp3 set_b din_b setx3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; pull-up only ends the pulse, half strength is enough
Xsetp4 set_b tail3 setx3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; pull-up only ends the pulse, half strength is enough

* release code complements
Xrinv0n r0_b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xrinv0p r0_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xrinv1n r1_b r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xrinv1p r1_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xrinv2n r2_b r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xrinv2p r2_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size

* one-hot tap select
Xdec0n1 pick0_b r0_b dec0x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static decode, the code only changes between bursts
Xdec0n2 dec0x1 r1_b dec0x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0n3 dec0x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0p1 pick0_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0p2 pick0_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0p3 pick0_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0n pick0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec0p pick0 pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec1n1 pick1_b r0 dec1x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1n2 dec1x1 r1_b dec1x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1n3 dec1x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1p1 pick1_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1p2 pick1_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1p3 pick1_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1n pick1 pick1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec1p pick1 pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec2n1 pick2_b r0_b dec2x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2n2 dec2x1 r1 dec2x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2n3 dec2x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2p1 pick2_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2p2 pick2_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2p3 pick2_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2n pick2 pick2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec2p pick2 pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec3n1 pick3_b r0 dec3x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3n2 dec3x1 r1 dec3x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3n3 dec3x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3p1 pick3_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3p2 pick3_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3p3 pick3_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3n pick3 pick3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec3p pick3 pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec4n1 pick4_b r0_b dec4x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4n2 dec4x1 r1_b dec4x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4n3 dec4x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4p1 pick4_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4p2 pick4_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4p3 pick4_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4n pick4 pick4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec4p pick4 pick4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec5n1 pick5_b r0 dec5x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5n2 dec5x1 r1_b dec5x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5n3 dec5x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5p1 pick5_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5p2 pick5_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5p3 pick5_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5n pick5 pick5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec5p pick5 pick5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec6n1 pick6_b r0_b dec6x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6n2 dec6x1 r1 dec6x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6n3 dec6x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6p1 pick6_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6p2 pick6_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6p3 pick6_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6n pick6 pick6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec6p pick6 pick6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size
Xdec7n1 pick7_b r0 dec7x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7n2 dec7x1 r1 dec7x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7n3 dec7x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7p1 pick7_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7p2 pick7_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7p3 pick7_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7n pick7 pick7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; static, minimum size
Xdec7p pick7 pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; static, minimum size

* release delay line, a tap every two inverters
Xunit1an unit1_b mon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit1ap unit1_b mon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit1bn unit1 unit1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit1bp unit1 unit1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit2an unit2_b unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit2ap unit2_b unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit2bn unit2 unit2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit2bp unit2 unit2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit3an unit3_b unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit3ap unit3_b unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit3bn unit3 unit3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit3bp unit3 unit3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit4an unit4_b unit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit4ap unit4_b unit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit4bn unit4 unit4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit4bp unit4 unit4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit5an unit5_b unit4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit5ap unit5_b unit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit5bn unit5 unit5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit5bp unit5 unit5_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit6an unit6_b unit5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit6ap unit6_b unit5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit6bn unit6 unit6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit6bp unit6 unit6_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit
Xunit7an unit7_b unit6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; one step is two of these
Xunit7ap unit7_b unit6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; one step is two of these
Xunit7bn unit7 unit7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives its tap gate and the next unit
Xunit7bp unit7 unit7_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives its tap gate and the next unit

* tap multiplexer
Xtap0n late_mon pick0 mon vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; every tap sees the same gate and node, so steps stay equal
Xtap0p late_mon pick0_b mon vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap1n late_mon pick1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap1p late_mon pick1_b unit1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap2n late_mon pick2 unit2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap2p late_mon pick2_b unit2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap3n late_mon pick3 unit3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap3p late_mon pick3_b unit3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap4n late_mon pick4 unit4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap4p late_mon pick4_b unit4 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap5n late_mon pick5 unit5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap5p late_mon pick5_b unit5 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap6n late_mon pick6 unit6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap6p late_mon pick6_b unit6 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xtap7n late_mon pick7 unit7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78  ; same on every tap so the steps stay equal
Xtap7p late_mon pick7_b unit7 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; same on every tap so the steps stay equal
Xlatemonn late_mon_b late_mon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives the low-bit compare
Xlatemonp late_mon_b late_mon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos for equal edges

* state, set by set_b and reset while the late mon agrees with din
* The reset stacks are gated by set_b, so set always wins and never fights the reset.
Xsetup state set_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; set in one device
Xrsthi1 state late_mon rsthi vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; late_mon nearest the output, it arrives last
Xrsthi2 rsthi din_ref rstx vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; three-high stack, wide to discharge state quickly
Xrstlo1 state late_mon_b rstlo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; three-high stack, wide to discharge state quickly
Xrstlo2 rstlo din_b rstx vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; three-high stack, wide to discharge state quickly
Xrstset rstx set_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; shared by both compares
Xstinvn state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; feedback only, minimum
Xstinvp state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; feedback only, minimum
Xkeepn state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; weak keeper, loses to set and reset
Xkeepp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; weak keeper, loses to set and reset

* pair select, static
Xsel0n1 sel0_b en sel0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0n2 sel0x s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0p1 sel0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0p2 sel0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0in sel0 sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0ip sel0 sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum size
Xsel1n1 sel1_b en sel1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1n2 sel1x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1p1 sel1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1p2 sel1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1in sel1 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1ip sel1 sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum size
Xsel2n1 sel2_b en sel2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2n2 sel2x s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2p1 sel2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2p2 sel2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2in sel2 sel2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2ip sel2 sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum size
Xsel3n1 sel3_b en sel3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3n2 sel3x s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3p1 sel3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3p2 sel3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3in sel3 sel3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3ip sel3 sel3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; static, minimum size

* pair gates and drivers
Xgate0n1 pair0_b state gate0x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; nand2 with state on top, the select is static
Xgate0n2 gate0x sel0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; same width as the state device of the stack
Xgate0p1 pair0_b state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; pulls pair_b up on release, sized for the driver load
Xgate0p2 pair0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; static select, minimum useful size
Xout0n b0 pair0_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; oe of two legs, about 65 fF
Xout0p b0 pair0_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; pmos twice the nmos for equal edges

Xgate1n1 pair1_b state gate1x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; nand2 with state on top, the select is static
Xgate1n2 gate1x sel1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; same width as the state device of the stack
Xgate1p1 pair1_b state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; pulls pair_b up on release, sized for the driver load
Xgate1p2 pair1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; static select, minimum useful size
Xout1n b1 pair1_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; oe of two legs, about 65 fF
Xout1p b1 pair1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; pmos twice the nmos for equal edges

Xgate2n1 pair2_b state gate2x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; nand2 with state on top, the select is static
Xgate2n2 gate2x sel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; same width as the state device of the stack
Xgate2p1 pair2_b state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; pulls pair_b up on release, sized for the driver load
Xgate2p2 pair2_b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; static select, minimum useful size
Xout2n b2 pair2_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; oe of two legs, about 65 fF
Xout2p b2 pair2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; pmos twice the nmos for equal edges

Xgate3n1 pair3_b state gate3x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; nand2 with state on top, the select is static
Xgate3n2 gate3x sel3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; same width as the state device of the stack
Xgate3p1 pair3_b state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; pulls pair_b up on release, sized for the driver load
Xgate3p2 pair3_b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; static select, minimum useful size
Xout3n b3 pair3_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; oe of two legs, about 65 fF
Xout3p b3 pair3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; pmos twice the nmos for equal edges

Cw_mon mon vss 1f  ; estimated wire load
Cw_late_mon late_mon vss 1f  ; estimated wire load
Cw_state state vss 3f  ; estimated wire load
Cw_b0 b0 vss 5f  ; estimated wire load
Cw_b1 b1 vss 5f  ; estimated wire load
Cw_b2 b2 vss 5f  ; estimated wire load
Cw_b3 b3 vss 5f  ; estimated wire load
.ends
