* DQ pad monitor: inverter comparator whose threshold is held at Vref by a replica loop
.subckt padmon pad vref ibias mon vdd vss

* bias
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; diode for the 50 uA from bias
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 50 uA for the threshold amplifier

* threshold amplifier, vb rises while the replica sits above vref
Xampa amir rep tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; long L for low offset
Xampb vb vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; long L for low offset
Xampc amir amir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; mirror diode
Xampd vb amir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; mirror output
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=16.7  ; 400 fF dominant pole, also soaks up the kick from o1 through the trim gate

* replica at half width, one finger of each main device
Xrepp rep vref vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58  ; half of the main pull-up
Xrepn rep vref vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; half of the main pull-down
Xrept rep vb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58  ; half of the main trim

* main inverter, two fingers each with the drain shared on o1
* The kit bins its models by finger width, so each finger is its own line here and the replica
* fingers are of the same width as the main ones.
Xmainp1 o1 pad vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.79 ad=1.485 ps=18.62 pd=9.33  ; sets the speed with the nfet, about 50 fF of gate on the pad with it
Xmainp2 o1 pad vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.79 ad=1.485 ps=18.62 pd=9.33  ; second finger
Xmainn1 o1 pad vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.86 ad=0.99 ps=12.62 pd=6.33  ; strong enough that the trim can always bring the threshold up to vref, and o1 falls in time at ss
Xmainn2 o1 pad vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.86 ad=0.99 ps=12.62 pd=6.33  ; second finger
Xmaint1 o1 vb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.17 ad=1.155 ps=14.62 pd=7.33  ; trim in parallel, not in series, so the pull-down is never starved, and wide enough to keep vb near 0.5 V at ff
Xmaint2 o1 vb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.17 ad=1.155 ps=14.62 pd=7.33  ; second finger

* output inverter
Xoutn mon o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; with the pmos at twice its width the threshold sits near the middle of the o1 swing
Xoutp mon o1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; both mon edges take about as long at ss
.ends
