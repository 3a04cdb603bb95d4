.subckt dly in c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd vss

* code decode
Xci0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xci6n cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, static while the gate is open
Xci6p cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, static while the gate is open
Xpd00na pre0_0 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd00nb pre0_0 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd00pa pre0_0 c3 pd00_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd00pb pd00_x c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd01na pre0_1 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd01nb pre0_1 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd01pa pre0_1 cb3 pd01_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd01pb pd01_x c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd02na pre0_2 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd02nb pre0_2 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd02pa pre0_2 c3 pd02_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd02pb pd02_x cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd03na pre0_3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd03nb pre0_3 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd03pa pre0_3 cb3 pd03_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd03pb pd03_x cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd10na pre1_0 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd10nb pre1_0 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd10pa pre1_0 c5 pd10_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd10pb pd10_x c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd11na pre1_1 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd11nb pre1_1 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd11pa pre1_1 cb5 pd11_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd11pb pd11_x c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd12na pre1_2 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd12nb pre1_2 cb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd12pa pre1_2 c5 pd12_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd12pb pd12_x cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd13na pre1_3 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd13nb pre1_3 cb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; predecode, minimum, static
Xpd13pa pre1_3 cb5 pd13_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xpd13pb pd13_x cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; predecode, minimum, static
Xdec0na sb0 pre0_0 dec0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec0nb dec0_x pre1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec0pa sb0 pre0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec0pb sb0 pre1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel0n s0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel0p s0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec1na sb1 pre0_1 dec1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec1nb dec1_x pre1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec1pa sb1 pre0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec1pb sb1 pre1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec2na sb2 pre0_2 dec2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec2nb dec2_x pre1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec2pa sb2 pre0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec2pb sb2 pre1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel2n s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel2p s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec3na sb3 pre0_3 dec3_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec3nb dec3_x pre1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec3pa sb3 pre0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec3pb sb3 pre1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec4na sb4 pre0_0 dec4_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec4nb dec4_x pre1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec4pa sb4 pre0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec4pb sb4 pre1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel4n s4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel4p s4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec5na sb5 pre0_1 dec5_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec5nb dec5_x pre1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec5pa sb5 pre0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec5pb sb5 pre1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec6na sb6 pre0_2 dec6_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec6nb dec6_x pre1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec6pa sb6 pre0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec6pb sb6 pre1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel6n s6 sb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel6p s6 sb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec7na sb7 pre0_3 dec7_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec7nb dec7_x pre1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec7pa sb7 pre0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec7pb sb7 pre1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec8na sb8 pre0_0 dec8_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec8nb dec8_x pre1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec8pa sb8 pre0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec8pb sb8 pre1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel8n s8 sb8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel8p s8 sb8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec9na sb9 pre0_1 dec9_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec9nb dec9_x pre1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec9pa sb9 pre0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec9pb sb9 pre1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec10na sb10 pre0_2 dec10_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec10nb dec10_x pre1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec10pa sb10 pre0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec10pb sb10 pre1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel10n s10 sb10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel10p s10 sb10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec11na sb11 pre0_3 dec11_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec11nb dec11_x pre1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec11pa sb11 pre0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec11pb sb11 pre1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec12na sb12 pre0_0 dec12_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec12nb dec12_x pre1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec12pa sb12 pre0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec12pb sb12 pre1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel12n s12 sb12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel12p s12 sb12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec13na sb13 pre0_1 dec13_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec13nb dec13_x pre1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec13pa sb13 pre0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec13pb sb13 pre1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec14na sb14 pre0_2 dec14_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec14nb dec14_x pre1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec14pa sb14 pre0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec14pb sb14 pre1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel14n s14 sb14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xsel14p s14 sb14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; tap select, minimum, static
Xdec15na sb15 pre0_3 dec15_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec15nb dec15_x pre1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec15pa sb15 pre0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static
Xdec15pb sb15 pre1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; tap select, minimum, static

* forward chain
Xfw0n f1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw0p f1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw1n f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw1p f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw2n f3 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw2p f3 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw3n f4 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw3p f4 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw4n f5 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw4p f5 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw5n f6 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw5p f6 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw6n f7 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw6p f7 f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw7n f8 f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw7p f8 f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw8n f9 f8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw8p f9 f8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw9n f10 f9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw9p f10 f9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw10n f11 f10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw10p f11 f10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw11n f12 f11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw11p f12 f11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw12n f13 f12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw12p f13 f12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw13n f14 f13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw13p f14 f13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw14n f15 f14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; p slightly over 2x for equal edges
Xfw14p f15 f14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; p slightly over 2x for equal edges
Xfw15n f16 f15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; output unused, gives f15 the same load as the others
Xfw15p f16 f15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; output unused, gives f15 the same load as the others

* return chain
* AOI and OAI units alternate so every tap has the same polarity. The return input of
* unit 15 is tied high, which leaves every unit past the selected tap in the state that
* lets the turn through.
Xrt1pa r1 f1 rt1_y vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 as=0.8265 ad=0.8265 ps=6.28 pd=6.28  ; unit 1 is 2.5x because it drives the mux
Xrt1pb rt1_y sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 as=0.8265 ad=0.8265 ps=6.28 pd=6.28  ; unit 1 is 2.5x because it drives the mux
Xrt1pc r1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.375 l=0.15 as=0.6887 ad=0.6887 ps=5.33 pd=5.33  ; unit 1 is 2.5x because it drives the mux
Xrt1na r1 f1 rt1_x vss sky130_fd_pr__nfet_01v8 w=1.058 l=0.15 as=0.3068 ad=0.3068 ps=2.696 pd=2.696  ; unit 1 is 2.5x because it drives the mux
Xrt1nb r1 sb1 rt1_x vss sky130_fd_pr__nfet_01v8 w=1.058 l=0.15 as=0.3068 ad=0.3068 ps=2.696 pd=2.696  ; unit 1 is 2.5x because it drives the mux
Xrt1nc rt1_x r2 vss vss sky130_fd_pr__nfet_01v8 w=1.058 l=0.15 as=0.3068 ad=0.3068 ps=2.696 pd=2.696  ; unit 1 is 2.5x because it drives the mux
Xrt2na r2 f2 rt2_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt2nb rt2_x s2 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt2nc r2 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt2pa rt2_y f2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt2pb rt2_y s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt2pc r2 r3 rt2_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt3pa r3 f3 rt3_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt3pb rt3_y sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt3pc r3 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt3na r3 f3 rt3_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt3nb r3 sb3 rt3_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt3nc rt3_x r4 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4na r4 f4 rt4_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4nb rt4_x s4 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4nc r4 r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4pa rt4_y f4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4pb rt4_y s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt4pc r4 r5 rt4_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt5pa r5 f5 rt5_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt5pb rt5_y sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt5pc r5 r6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt5na r5 f5 rt5_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt5nb r5 sb5 rt5_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt5nc rt5_x r6 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6na r6 f6 rt6_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6nb rt6_x s6 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6nc r6 r7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6pa rt6_y f6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6pb rt6_y s6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt6pc r6 r7 rt6_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt7pa r7 f7 rt7_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt7pb rt7_y sb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt7pc r7 r8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt7na r7 f7 rt7_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt7nb r7 sb7 rt7_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt7nc rt7_x r8 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8na r8 f8 rt8_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8nb rt8_x s8 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8nc r8 r9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8pa rt8_y f8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8pb rt8_y s8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt8pc r8 r9 rt8_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt9pa r9 f9 rt9_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt9pb rt9_y sb9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt9pc r9 r10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt9na r9 f9 rt9_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt9nb r9 sb9 rt9_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt9nc rt9_x r10 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10na r10 f10 rt10_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10nb rt10_x s10 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10nc r10 r11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10pa rt10_y f10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10pb rt10_y s10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt10pc r10 r11 rt10_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt11pa r11 f11 rt11_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt11pb rt11_y sb11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt11pc r11 r12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt11na r11 f11 rt11_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt11nb r11 sb11 rt11_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt11nc rt11_x r12 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12na r12 f12 rt12_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12nb rt12_x s12 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12nc r12 r13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12pa rt12_y f12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12pb rt12_y s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt12pc r12 r13 rt12_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt13pa r13 f13 rt13_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt13pb rt13_y sb13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt13pc r13 r14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt13na r13 f13 rt13_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt13nb r13 sb13 rt13_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt13nc rt13_x r14 vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14na r14 f14 rt14_x vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14nb rt14_x s14 vss vss sky130_fd_pr__nfet_01v8 w=0.706 l=0.15 as=0.2047 ad=0.2047 ps=1.992 pd=1.992  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14nc r14 r15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14pa rt14_y f14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14pb rt14_y s14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt14pc r14 r15 rt14_y vdd sky130_fd_pr__pfet_01v8 w=1.938 l=0.15 as=0.562 ad=0.562 ps=4.456 pd=4.456  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt15pa r15 f15 rt15_y vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt15pb rt15_y sb15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 as=0.3306 ad=0.3306 ps=2.86 pd=2.86  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt15pc r15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt15na r15 f15 rt15_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.3 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; L=0.3 slows the OAI turn to match the AOI turn
Xrt15nb r15 sb15 rt15_x vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike
Xrt15nc rt15_x vdd vss vss sky130_fd_pr__nfet_01v8 w=0.423 l=0.15 as=0.1227 ad=0.1227 ps=1.426 pd=1.426  ; stacks at 1.2x, not 2x, so both strobe edges travel alike

* output mux and fine loads
Xmuxna mx in mux_x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; code 0 side, lvt n for insertion
Xmuxnb mux_x s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; code 0 side, lvt n for insertion
Xmuxnc mx r1 mux_z vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; return side, same size so every code sees one fine step
Xmuxnd mux_z sb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; return side, same size so every code sees one fine step
Xmuxpa mux_y in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; code 0 side, lvt n for insertion
Xmuxpb mux_y s0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; code 0 side, lvt n for insertion
Xmuxpc mx r1 mux_y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; return side, same size so every code sees one fine step
Xmuxpd mx sb0 mux_y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; return side, same size so every code sees one fine step
Xld0n mx c0 ld0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38  ; switch, binary weighted with its load
Xld0p mx cb0 ld0 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38  ; switch, binary weighted with its load
Xlc0n vss ld0 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 as=0.493 ad=0.493 ps=3.98 pd=3.98  ; gate load, binary weighted, L=0.3 for area
Xlc0p vdd ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.3 as=0.493 ad=0.493 ps=3.98 pd=3.98  ; gate load, binary weighted, L=0.3 for area
Xld1n mx c1 ld1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18  ; switch, binary weighted with its load
Xld1p mx cb1 ld1 vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18  ; switch, binary weighted with its load
Xlc1n vss ld1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.3 as=0.986 ad=0.986 ps=7.38 pd=7.38  ; gate load, binary weighted, L=0.3 for area
Xlc1p vdd ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.3 as=0.986 ad=0.986 ps=7.38 pd=7.38  ; gate load, binary weighted, L=0.3 for area
Xld2n mx c2 ld2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78  ; switch, binary weighted with its load
Xld2p mx cb2 ld2 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78  ; switch, binary weighted with its load
Xlc2n vss ld2 vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.3 as=1.972 ad=1.972 ps=14.18 pd=14.18  ; gate load, binary weighted, L=0.3 for area
Xlc2p vdd ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.3 as=1.972 ad=1.972 ps=14.18 pd=14.18  ; gate load, binary weighted, L=0.3 for area

* outputs
Xoan outa mx vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58  ; slicer clock, about 20 fF
Xoap outa mx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  ; slicer clock, about 20 fF
Xsan nb mx vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; outa_b predriver, small to keep mx light
Xsap nb mx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; outa_b predriver, small to keep mx light
Xobn outa_b nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; slicer clock, about 20 fF
Xobp outa_b nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; slicer clock, about 20 fF

* outb delay
Xba0n ba0 outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba0p ba0 outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba1n ba1 ba0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba1p ba1 ba0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba2n ba2 ba1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba2p ba2 ba1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba3n ba3 ba2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba3p ba3 ba2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba4n ba4 ba3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba4p ba4 ba3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba5n ba5 ba4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba5p ba5 ba4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba6n ba6 ba5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba6p ba6 ba5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba7n ba7 ba6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba7p ba7 ba6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xba8n ba8 ba7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xba8p ba8 ba7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbaon outb ba8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; deser4 clock, about 10 fF
Xbaop outb ba8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; deser4 clock, about 10 fF
Xbb0n bb0 outa_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb0p bb0 outa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb1n bb1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb1p bb1 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb2n bb2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb2p bb2 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb3n bb3 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb3p bb3 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb4n bb4 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb4p bb4 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb5n bb5 bb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb5p bb5 bb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb6n bb6 bb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb6p bb6 bb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb7n bb7 bb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb7p bb7 bb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbb8n bb8 bb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; count sets 312 ps at typical
Xbb8p bb8 bb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; count sets 312 ps at typical
Xbbon outb_b bb8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; deser4 and rxdiv clocks, about 20 fF
Xbbop outb_b bb8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; deser4 and rxdiv clocks, about 20 fF
Cw_mx mx vss 2f  ; estimated wire load
Cw_outa outa vss 5f  ; estimated wire load
Cw_outa_b outa_b vss 5f  ; estimated wire load
Cw_outb outb vss 3f  ; estimated wire load
Cw_outb_b outb_b vss 4f  ; estimated wire load
.ends dly
