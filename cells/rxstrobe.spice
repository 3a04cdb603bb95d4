.subckt rxstrobe dqs vref ibias gate dqs_o vdd vss
* An lvt pair with poly loads feeds two mirrored pairs of opposite sense, and their outputs drive
* a push-pull third stage through matched PMOS devices, so matched pairs set the threshold.

* bias
Xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; diode for the 50 uA from the bias block
Xt1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; 100 uA, the first stage
Xt2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  ; 200 uA, pull-up side of the second stage
Xt4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  ; 200 uA, pull-down side, matches Xt2

* input pair with poly loads
* With vref 150 mV below vdd/2 at slow devices and -40 C, Xt1 leaves saturation and the stage
* runs on about 30 uA. The pair still steers all of it, so the gain drops but not the balance.
Xn1 load_dqs dqs tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; low Vt for headroom over the tail at the low end of vref
Xn2 load_ref vref tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; matches Xn1
Xrc vdd top vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.0  ; about 3.1 kohm, common to both sides, sets the output common mode near vdd - 0.6 V
Xr1 top load_dqs vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.0  ; about 6.3 kohm, 0.6 V of differential swing
Xr2 top load_ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.0  ; matches Xr1

* second stage, pull-up side
Xn3 mirror load_ref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; diode side
Xn4 second load_dqs tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; matches Xn3
Xp3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; low Vt, a standard diode starves the pair at slow devices and -40 C
Xp4 second mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; matches Xp3

* second stage, pull-down side, inputs swapped
Xn5 mirror_b load_dqs tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; matches Xn3
Xn6 second_b load_ref tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; matches Xn3
Xp7 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; matches Xp3
Xp8 second_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; matches Xp3

* push-pull third stage
* At balance Xp5 and Xp6 carry the same current and Xd6 mirrors it 1:1 into Xt3, so third
* sits between the rails just where both pairs balance. Both edges are driven by equal PMOS
* devices and follow supply and temperature alike. A fixed sink in place of Xt3 left the duty
* error at code 0 between +30 and -27 ps over the corners, and an inverter on second moved the
* threshold by its trip point over the gain (22 mV at fast devices and 125 C).
Xp5 third second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; 2x Xp3, pulls third up
Xp6 sink second_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; matches Xp5
Xd6 sink sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; 1:1 with Xt3
Xt3 third sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58  ; pulls third down

* gate inverter
Xgn gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; minimum, gate has about 1 UI to settle
Xgp gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; minimum, gate has about 1 UI to settle

* output nor
Xon dqs_o third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; fall edge, sized against the extra pole of the Xd6 mirror for equal insertion on both strobe edges
Xoh dqs_o gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  ; holds dqs_o low, never switches in a burst
Xog nor_x gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58  ; series switch, 2x Xop so the stack costs little; gate_b is static
Xop dqs_o third nor_x vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58  ; rise edge
Cw_load_dqs load_dqs vss 1f  ; estimated wire load
Cw_load_ref load_ref vss 1f  ; estimated wire load
Cw_second second vss 1f  ; estimated wire load
Cw_third third vss 1f  ; estimated wire load
Cw_dqs_o dqs_o vss 3f  ; estimated wire load
.ends rxstrobe
