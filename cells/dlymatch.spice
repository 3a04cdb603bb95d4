* Fixed copy of the delay line's code-0 path and slicer clock buffers, for the data
.subckt dlymatch in out out_b vdd vss

* input load of the tap chain
Xt1n t1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; copy of the first tap stage, so in sees the strobe line's load
Xt1p t1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  ; copy of the first tap stage
Xt2n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; load on t1, ends the dummy
Xt2p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  ; load on t1, ends the dummy

* turn NAND, select tied on
Xsna sa in sa_x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; copy of the code-0 turn
Xsnb sa_x vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; copy of the code-0 turn
Xspa sa in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; copy of the code-0 turn
Xspb sa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98  ; off, keeps the drain load

* return NAND, chain input held high as past the selected tap
Xrna ro vdd ro_x vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; copy of the return output stage
Xrnb ro_x sa vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; copy of the return output stage
Xrpa ro vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08  ; off, keeps the drain load
Xrpb ro sa vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08  ; copy of the return output stage

* interpolator at code 0
* The four even weight groups (1, 2, 4 and 1) are all on at code 0 and are merged here.
Xpena x vdd pen_x vss sky130_fd_pr__nfet_01v8 w=5.06 l=0.15 as=1.4674 ad=1.4674 ps=10.7 pd=10.7  ; eight weight units
Xpenb pen_x ro vss vss sky130_fd_pr__nfet_01v8 w=5.06 l=0.15 as=1.4674 ad=1.4674 ps=10.7 pd=10.7  ; eight weight units
Xpepa x vss pep_y vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 as=3.944 ad=3.944 ps=27.78 pd=27.78  ; eight weight units
Xpepb pep_y ro vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 as=3.944 ad=3.944 ps=27.78 pd=27.78  ; eight weight units
* odd side switched off, drain load on x only
Xpona x vss pon_x vss sky130_fd_pr__nfet_01v8 w=5.06 l=0.15 as=1.4674 ad=1.4674 ps=10.7 pd=10.7  ; off, odd-side drain load
Xponb pon_x vdd vss vss sky130_fd_pr__nfet_01v8 w=5.06 l=0.15 as=1.4674 ad=1.4674 ps=10.7 pd=10.7  ; holds the stack node low
Xpopa x vdd pop_y vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 as=3.944 ad=3.944 ps=27.78 pd=27.78  ; off, odd-side drain load
Xpopb pop_y vss vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 as=3.944 ad=3.944 ps=27.78 pd=27.78  ; holds the stack node high

* out and out_b
Xtgn z vdd x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; always on, matches the predriver stage
Xtgp z vss x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; always on
Xoan out z vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; two slicer inputs, near the slicer clock load
Xoap out z vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; two slicer inputs
Xyan y x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; predriver
Xyap y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; predriver
Xobn out_b y vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; two slicer inputs
Xobp out_b y vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; two slicer inputs

* wire
Cw_t1 t1 vss 1f  ; estimated wire load
Cw_ro ro vss 2f  ; estimated wire load
Cw_x x vss 2.0f  ; estimated wire load
Cw_out out vss 5f  ; estimated wire load
Cw_out_b out_b vss 5f  ; estimated wire load
.ends dlymatch
