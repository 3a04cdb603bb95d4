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
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=10  ; 400 fF dominant pole, also soaks up the kick from o1 through the trim gate

* replica at half width
Xrepp rep vref vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.31 ad=1.31 ps=9.58 pd=9.58  ; half of the main pull-up
Xrepn rep vref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; half of the main pull-down
Xrept rep vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; half of the main trim

* main inverter, two fingers each with the drain shared on o1
Xmainp o1 pad vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.61 ad=1.305 ps=18.58 pd=10.16  ; sets the speed, about 20 fF on the pad with the nfet
Xmainn o1 pad vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=0.87 ps=12.58 pd=7.16  ; strong enough that the trim can always bring the threshold up to vref
Xmaint o1 vb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=1.16 ps=16.58 pd=9.16  ; trim in parallel, not in series, so the pull-down is never starved

* output inverter
Xoutn mon o1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.73 ad=0.73 ps=5.58 pd=5.58  ; low threshold, o1 rises slower than it falls
Xoutp mon o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  ; close to the nfet so the threshold sits low
Cw_o1 o1 vss 1f  ; estimated wire load
Cw_mon mon vss 2f  ; estimated wire load
.ends
