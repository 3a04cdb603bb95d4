* Boost latch: each din edge sets it, the delayed mon agreeing with din releases it
.subckt bstlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss
* The latch node boost_b drives the four pair drivers directly, so a din edge reaches b0 to b3
* through the set stack and one driver.

* input buffer
Xdinvn din_b din vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=1.45 ps=20.58 pd=11.16  ; set stack of falling edges, reset of high bits, and the din_b wire
Xdinvp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; pmos twice the nmos for equal edges

* set pulse length
Xtail1n tail1 din_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives the tail2 gates and their wire, the chain delay sets the pulse
Xtail1p tail1 din_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; drives the tail2 gates and their wire, the chain delay sets the pulse
Xtail2n tail2 tail1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; drives the lower set device of rising edges, the high arms and about 27 fF of wire
Xtail2p tail2 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; pmos twice the nmos for equal edges
Xtail3n tail3 tail2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; drives the lower set device of falling edges, the low arms and about 20 fF of wire
Xtail3p tail3 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; pmos twice the nmos for equal edges

* set: boost_b low while din and its delayed copy differ
Xsethi1 boost_b din sethix vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; edge input next to the node, pulls boost_b and its wire
Xsethi2 sethix tail2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; same width as the stack partner
Xsetlo1 boost_b din_b setlox vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=2.9 ps=40.58 pd=21.16  ; edge input next to the node, pulls boost_b and its wire
Xsetlo2 setlox tail3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; same width as the stack partner

* release: boost_b high once the delayed mon agrees with din and the set pulse is over
* The next din edge turns the din device at the supply end of a stack off as it turns the set
* on, so set and release never overlap.
Xrsthi1 boost_b rel_hi_b rsthix vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; late input next to the node, lifts boost_b and its wire
Xrsthi2 rsthix din_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=4.35 ps=60.58 pd=31.16  ; narrower than the late input to spare the din_b load
Xrstlo1 boost_b rel_lo_b rstlox vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; late input next to the node, lifts boost_b and its wire
Xrstlo2 rstlox din vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=4.35 ps=60.58 pd=31.16  ; narrower than the late input to spare the din load

* keeper
Xkinvn boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; feedback only, minimum
Xkinvp boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; feedback only, minimum
Xkeepn boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; weak keeper, loses to set and release
Xkeepp boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; weak keeper, loses to set and release

* release code complements
Xrinv0n r0_b r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives four decode gates and their wire
Xrinv0p r0_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xrinv1n r1_b r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives four decode gates and their wire
Xrinv1p r1_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xrinv2n r2_b r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives four decode gates and their wire
Xrinv2p r2_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos

* one-hot select: code 0 feeds mon straight to the compares, code k enters the line at unit 8-k
Xdec0n1 pick0_b r0_b dec0x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec0n2 dec0x1 r1_b dec0x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec0n3 dec0x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec0p1 pick0_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec0p2 pick0_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec0p3 pick0_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec0n pick0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec0p pick0 pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec1n1 pick7_b r0 dec1x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec1n2 dec1x1 r1_b dec1x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec1n3 dec1x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec1p1 pick7_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec1p2 pick7_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec1p3 pick7_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec1n pick7 pick7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec1p pick7 pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec2n1 pick6_b r0_b dec2x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec2n2 dec2x1 r1 dec2x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec2n3 dec2x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec2p1 pick6_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec2p2 pick6_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec2p3 pick6_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec2n pick6 pick6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec2p pick6 pick6_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec3n1 pick5_b r0 dec3x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec3n2 dec3x1 r1 dec3x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec3n3 dec3x2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec3p1 pick5_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec3p2 pick5_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec3p3 pick5_b r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec3n pick5 pick5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec3p pick5 pick5_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec4n1 pick4_b r0_b dec4x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec4n2 dec4x1 r1_b dec4x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec4n3 dec4x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec4p1 pick4_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec4p2 pick4_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec4p3 pick4_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec4n pick4 pick4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec4p pick4 pick4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec5n1 pick3_b r0 dec5x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec5n2 dec5x1 r1_b dec5x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec5n3 dec5x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec5p1 pick3_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec5p2 pick3_b r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec5p3 pick3_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec5n pick3 pick3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec5p pick3 pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec6n1 pick2_b r0_b dec6x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec6n2 dec6x1 r1 dec6x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec6n3 dec6x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec6p1 pick2_b r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec6p2 pick2_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec6p3 pick2_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec6n pick2 pick2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec6p pick2 pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos
Xdec7n1 pick1_b r0 dec7x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec7n2 dec7x1 r1 dec7x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec7n3 dec7x2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; three high, settles within a UI of a code change
Xdec7p1 pick1_b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec7p2 pick1_b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec7p3 pick1_b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; settles within a UI of a code change
Xdec7n pick1 pick1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; drives two unit gates or the arms, and the wire
Xdec7p pick1 pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; pmos twice the nmos

* mon inputs, placed at the monitor, so mon carries two inverters and a short wire. Each
* inverter is skewed towards the edge that starts a release.
Xmonlona mon_b mon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; low compare of code 0 only, drawn as 3 fingers of 0.5 um
Xmonlonb mon_b mon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonlon, as drawn
Xmonlonc mon_b mon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonlon, as drawn
Xmonlopa mon_b mon vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; wide pmos, because only the rising mon_b is timed, drawn as 3 fingers of 2.5 um
Xmonlopb mon_b mon vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; 2.5 um finger of Xmonlop, as drawn
Xmonlopc mon_b mon vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; 2.5 um finger of Xmonlop, as drawn
Xmonhina mon_hb mon vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; drives mon_r and mon_line only, the nmos wide for the rising mon of every code, drawn as 3 fingers of 1.5 um
Xmonhinb mon_hb mon vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonhin, as drawn
Xmonhinc mon_hb mon vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonhin, as drawn
Xmonhipa mon_hb mon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; pmos twice the nmos for equal edges, drawn as 3 fingers of 1 um
Xmonhipb mon_hb mon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xmonhip, as drawn
Xmonhipc mon_hb mon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xmonhip, as drawn
Xmonrna mon_r mon_hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; high compare of code 0 only, drawn as 5 fingers of 0.5 um
Xmonrnb mon_r mon_hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonrn, as drawn
Xmonrnc mon_r mon_hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonrn, as drawn
Xmonrnd mon_r mon_hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonrn, as drawn
Xmonrne mon_r mon_hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  ; 0.5 um finger of Xmonrn, as drawn
Xmonrpa mon_r mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; wide pmos, because only the rising mon_r is timed, drawn as 5 fingers of 3 um
Xmonrpb mon_r mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xmonrp, as drawn
Xmonrpc mon_r mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xmonrp, as drawn
Xmonrpd mon_r mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xmonrp, as drawn
Xmonrpe mon_r mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xmonrp, as drawn
Xmonlna mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; the seven line inputs, drawn as 6 fingers of 1.5 um
Xmonlnb mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonln, as drawn
Xmonlnc mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonln, as drawn
Xmonlnd mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonln, as drawn
Xmonlne mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonln, as drawn
Xmonlnf mon_line mon_hb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonln, as drawn
Xmonlpa mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; as wide as the nmos, because the falling mon_line of the slow codes is the later edge, drawn as 6 fingers of 1.5 um
Xmonlpb mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonlp, as drawn
Xmonlpc mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonlp, as drawn
Xmonlpd mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonlp, as drawn
Xmonlpe mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonlp, as drawn
Xmonlpf mon_line mon_hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; 1.5 um finger of Xmonlp, as drawn

* release line: unit k passes unit k-1 or, when picked, takes mon, two NAND2 from either input
* relring is a ring of units 1 to 6, so keep the two cells equal. Unit 7 is larger because it
* drives the compares. The line idles low, so its output is quiet at code 0.
Xu1an1 pass1_b vss u1ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit size sets the release step
Xu1an2 u1ax pick1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; same as the stack partner
Xu1ap1 pass1_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit size sets the release step
Xu1ap2 pass1_b pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1bn1 take1_b mon_line u1bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; mon next to the output
Xu1bn2 u1bx pick1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1bp1 take1_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1bp2 take1_b pick1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1on1 line1 pass1_b u1ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; pass input next to the output, it is the one that ripples
Xu1on2 u1ox take1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1op1 line1 pass1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu1op2 line1 take1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2an1 pass2_b line1 u2ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2an2 u2ax pick2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2ap1 pass2_b line1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2ap2 pass2_b pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2bn1 take2_b mon_line u2bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2bn2 u2bx pick2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2bp1 take2_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2bp2 take2_b pick2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2on1 line2 pass2_b u2ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2on2 u2ox take2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2op1 line2 pass2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu2op2 line2 take2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3an1 pass3_b line2 u3ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3an2 u3ax pick3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3ap1 pass3_b line2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3ap2 pass3_b pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3bn1 take3_b mon_line u3bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3bn2 u3bx pick3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3bp1 take3_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3bp2 take3_b pick3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3on1 line3 pass3_b u3ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3on2 u3ox take3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3op1 line3 pass3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu3op2 line3 take3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4an1 pass4_b line3 u4ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4an2 u4ax pick4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4ap1 pass4_b line3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4ap2 pass4_b pick4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4bn1 take4_b mon_line u4bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4bn2 u4bx pick4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4bp1 take4_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4bp2 take4_b pick4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4on1 line4 pass4_b u4ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4on2 u4ox take4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4op1 line4 pass4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu4op2 line4 take4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5an1 pass5_b line4 u5ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5an2 u5ax pick5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5ap1 pass5_b line4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5ap2 pass5_b pick5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5bn1 take5_b mon_line u5bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5bn2 u5bx pick5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5bp1 take5_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5bp2 take5_b pick5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5on1 line5 pass5_b u5ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5on2 u5ox take5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5op1 line5 pass5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu5op2 line5 take5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6an1 pass6_b line5 u6ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6an2 u6ax pick6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6ap1 pass6_b line5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6ap2 pass6_b pick6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6bn1 take6_b mon_line u6bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6bn2 u6bx pick6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6bp1 take6_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6bp2 take6_b pick6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6on1 line6 pass6_b u6ox vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6on2 u6ox take6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6op1 line6 pass6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu6op2 line6 take6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; as every unit gate, sets the release step
Xu7an1a pass7_b line6 u7ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; last unit, twice the unit size, its inner nodes drive the low compare, drawn as 2 fingers of 1 um
Xu7an1b pass7_b line6 u7ax vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xu7an1, as drawn
Xu7an2a u7ax pick7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; last unit, twice the unit size, its inner nodes drive the low compare, drawn as 2 fingers of 1 um
Xu7an2b u7ax pick7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xu7an2, as drawn
Xu7ap1a pass7_b line6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; last unit, twice the unit size, its inner nodes drive the low compare, drawn as 2 fingers of 1 um
Xu7ap1b pass7_b line6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xu7ap1, as drawn
Xu7ap2a pass7_b pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; last unit, twice the unit size, its inner nodes drive the low compare, drawn as 2 fingers of 1 um
Xu7ap2b pass7_b pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 1 um finger of Xu7ap2, as drawn
Xu7bn1a take7_b mon_line u7bx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit, six times the unit size, it drives the compares and their wire, drawn as 2 fingers of 3 um
Xu7bn1b take7_b mon_line u7bx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7bn1, as drawn
Xu7bn2a u7bx pick7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit, six times the unit size, it drives the compares and their wire, drawn as 2 fingers of 3 um
Xu7bn2b u7bx pick7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7bn2, as drawn
Xu7bp1a take7_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit, six times the unit size, it drives the compares and their wire, drawn as 2 fingers of 3 um
Xu7bp1b take7_b mon_line vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7bp1, as drawn
Xu7bp2a take7_b pick7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit, six times the unit size, it drives the compares and their wire, drawn as 2 fingers of 3 um
Xu7bp2b take7_b pick7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7bp2, as drawn
Xu7on1a line7 pass7_b u7ox vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit drives the high compare and its wire, drawn as 3 fingers of 3 um
Xu7on1b line7 pass7_b u7ox vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7on1, as drawn
Xu7on1c line7 pass7_b u7ox vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7on1, as drawn
Xu7on2a u7ox take7_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit drives the high compare and its wire, drawn as 3 fingers of 3 um
Xu7on2b u7ox take7_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7on2, as drawn
Xu7on2c u7ox take7_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7on2, as drawn
Xu7op1a line7 pass7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit drives the high compare and its wire, drawn as 3 fingers of 3 um
Xu7op1b line7 pass7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7op1, as drawn
Xu7op1c line7 pass7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7op1, as drawn
Xu7op2a line7 take7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; last unit drives the high compare and its wire, drawn as 3 fingers of 3 um
Xu7op2b line7 take7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7op2, as drawn
Xu7op2c line7 take7_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; 3 um finger of Xu7op2, as drawn

* compares, each armed once its own set pulse is over: tail2 low ends a rising set, tail3 low
* a falling one
* Code 0 arms the mon branch and codes 1 to 7 the line branch, each with the late input next to
* the output.
Xarmhi0p1 armhi0 tail2 armhi0x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; pulls the arm, its compare gate and wire up through a two-high stack
Xarmhi0p2 armhi0x pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; same as the stack partner
Xarmhi0n1 armhi0 tail2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; ends the arm at the next edge
Xarmhi0n2 armhi0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmhi1p1 armhi1 tail2 armhi1x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; pulls the arm, its compare gate and wire up through a two-high stack
Xarmhi1p2 armhi1x pick0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; same as the stack partner
Xarmhi1n1 armhi1 tail2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmhi1n2 armhi1 pick0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmlo0p1 armlo0 tail3 armlo0x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; pulls the arm, its compare gate and wire up through a two-high stack
Xarmlo0p2 armlo0x pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; same as the stack partner
Xarmlo0n1 armlo0 tail3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmlo0n2 armlo0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmlo1p1 armlo1 tail3 armlo1x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; pulls the arm, its compare gate and wire up through a two-high stack
Xarmlo1p2 armlo1x pick0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; same as the stack partner
Xarmlo1n1 armlo1 tail3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xarmlo1n2 armlo1 pick0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the arm at the next edge
Xrelhin1 rel_hi_b mon_r relhix1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; mon_r next to the output, drives the release gate and its wire
Xrelhin2 relhix1 armhi0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; static during the release
Xrelhin3 rel_hi_b line7 relhix2 vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 as=2.262 ad=1.131 ps=16.18 pd=8.96  ; narrower than the code-0 branch to spare line7
Xrelhin4 relhix2 armhi1 vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=0.15 as=4.524 ad=2.262 ps=31.78 pd=16.76  ; static during the release, wide to keep the stack fast
Xrelhip1 relhiy mon_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the release, kept small to spare its input
Xrelhip2 relhiy armhi0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; only ends the release
Xrelhip3 rel_hi_b line7 relhiy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the release, kept small to spare its input
Xrelhip4 rel_hi_b armhi1 relhiy vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; only ends the release
* rel_lo_b likewise from mon_b, or from the last unit's two inner nodes, which are both high
* exactly when line7 is low, so the line needs no inverter here
Xrellon1 rel_lo_b mon_b rellox1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; mon_b next to the output, drives the release gate and its wire
Xrellon2 rellox1 armlo0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; static during the release
Xrellon3 rel_lo_b take7_b rellox2 vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=1.508 ps=21.38 pd=11.56  ; three-high branch, narrower than the code-0 branch to spare unit 7
Xrellon4 rellox2 pass7_b rellox3 vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 as=3.016 ad=1.508 ps=21.38 pd=11.56  ; three-high branch, narrower than the code-0 branch to spare unit 7
Xrellon5 rellox3 armlo1 vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=0.15 as=4.524 ad=2.262 ps=31.78 pd=16.76  ; static during the release, wide to keep the three-high stack fast
Xrellop1 relloy mon_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the release, kept small to spare its input
Xrellop2 relloy armlo0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; only ends the release
Xrellop3 rel_lo_b take7_b relloy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the release, kept small to spare its input
Xrellop4 rel_lo_b pass7_b relloy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; only ends the release, kept small to spare its input
Xrellop5 rel_lo_b armlo1 relloy vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; only ends the release

* pair select, static
Xsel0n1 sel0_b en sel0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0n2 sel0x s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0p1 sel0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel0p2 sel0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1n1 sel1_b en sel1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1n2 sel1x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1p1 sel1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel1p2 sel1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2n1 sel2_b en sel2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2n2 sel2x s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2p1 sel2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel2p2 sel2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3n1 sel3_b en sel3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3n2 sel3x s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3p1 sel3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size
Xsel3p2 sel3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; static, minimum size

* pair drivers, the select heads the pull-up so boost_b sees one gate a pair
Xhead0 head0 sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; static, wide so the switch and the b wire set the edge
Xout0p b0 boost_b head0 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; oe of two legs, about 65 fF
Xout0n b0 boost_b vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; release edge of the pair
Xoff0 b0 sel0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds an unselected pair off
Xhead1 head1 sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; static, wide so the switch and the b wire set the edge
Xout1p b1 boost_b head1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; oe of two legs, about 65 fF
Xout1n b1 boost_b vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; release edge of the pair
Xoff1 b1 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds an unselected pair off
Xhead2 head2 sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; static, wide so the switch and the b wire set the edge
Xout2p b2 boost_b head2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; oe of two legs, about 65 fF
Xout2n b2 boost_b vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; release edge of the pair
Xoff2 b2 sel2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds an unselected pair off
Xhead3 head3 sel3_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=5.22 ps=72.58 pd=37.16  ; static, wide so the switch and the b wire set the edge
Xout3p b3 boost_b head3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=1.74 ps=24.58 pd=13.16  ; oe of two legs, about 65 fF
Xout3n b3 boost_b vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=1.015 ps=14.58 pd=8.16  ; release edge of the pair
Xoff3 b3 sel3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; holds an unselected pair off

.ends
