.subckt bias iref ibias_mon ibias_rx ibias_dq vdd vss

* reference diode
Xref_a iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; 2 x 20 um2 keeps mirror sigma near 1%, about 0.75 V at 50 uA
Xref_b iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; second finger of the diode

* turn to the pmos side
Xsink_a pbias iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; matches the diode, 1:1
Xsink_b pbias iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58  ; matches the diode, 1:1
Xdio_a pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; low overdrive leaves 0.7 V of headroom at the outputs
Xdio_b pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; second finger of the diode

* outputs, 50 uA each
Xmon_a ibias_mon pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; copy of the diode; l=2 for output resistance
Xmon_b ibias_mon pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; copy of the diode; l=2 for output resistance
Xrx_a ibias_rx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; copy of the diode; l=2 for output resistance
Xrx_b ibias_rx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; copy of the diode; l=2 for output resistance
Xdq_a ibias_dq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; data amplifier, copy of the diode
Xdq_b ibias_dq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  ; copy of the diode; l=2 for output resistance

* decoupling
Xdecap pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF against supply steps from the legs
.ends
