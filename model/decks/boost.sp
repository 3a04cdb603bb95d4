Dobbit block measurements: boost width against release code, boost turn-on and pad monitor
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

* transmitter supply, measured; the bench parts have their own
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* Vref, divider
rvrefu vbench vref 2k
rvrefd vref 0 2k

* trim codes at 200 ohm from the leg sweep
@TRIM@

* release code, stepped while the boost is off
* The control lines are smooth steps from B-sources, because PWL corners are breakpoints and
* each one costs a run of short time steps.
br0 r0s 0 v = @R0@
br1 r1s 0 v = @R1@
br2 r2s 0 v = @R2@
rr0 r0s r0 1k
rr1 r1s r1 1k
rr2 r2s r2 1k

* boost enable, low for the first two edges
ben ens 0 v = @EN@
rens ens en 1k
rs0 vdd s0 1k
rs1 vdd s1 1k
rs2 vdd s2 1k
rs3 vdd s3 1k
roe vdd oe 1k

* data: run edges, two with the boost off, then one for each release code and one more for the
* first and last code
bdin dinp 0 v = @DIN@
rdin dinp dinx 1k

* copy of the serialiser output stage, so din has its lane edge rate into 12 legs
* It has its own supply because the serialiser deck counts the energy of driving din.
xbufn dinb dinx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbufp dinb dinx vbuf vbuf sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xdrvn din dinb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrvp din dinb vbuf vbuf sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58
vbuf vbuf 0 {vdd}
cw_din din vss 25f  ; estimated wire load, din spans 12 legs

* main legs
xmain0 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain1 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain2 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain3 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* boost pairs; the current of xboost0a shows when the boost acts at the pad
vsense padb0 pad 0
xboost0a din b0 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 padb0 vdd vss drv_leg
xboost0b din b0 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost1a din b1 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost1b din b1 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost2a din b2 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost2b din b2 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost3a din b3 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost3b din b3 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* monitor and latch
ibias vbench ibias 50u
rbias vbench ibias 1meg
xmon pad vref ibias mon vdd vss padmon
xlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch
cw_mon mon vss 10f  ; estimated wire load

* channel, DRAM end in 100 ohm to each rail on its own supply
xchan pad far dqchan
vdram vdram 0 {vdd}
rfar_up vdram far 100
rfar_dn far 0 100

* monitor alone, 100 mV steps about Vref from a 50 ohm source, loaded by a latch input
rtvrefu vbench tvref 2k
rtvrefd tvref 0 2k
vstep steps 0 pwl(@STEP@)
rstep steps tpad 50
ctpad tpad 0 200f
ibiast vbench ibiast 50u
rbiast vbench ibiast 1meg
xtmon tpad tvref ibiast tmon vbench vss padmon
xtloadn tmonb tmon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtloadp tmonb tmon vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
ctload tmon 0 3f

@NODESET@

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(din) v(b0) v(pad) v(mon) i(vsense) v(tpad) v(tmon) i(vdd)
tran 10p @STOP@ 0 40p
wrdata @WAVE@ v(din) v(b0) v(pad) v(mon) i(vsense) v(tpad) v(tmon) i(vdd)
.endc
.end
