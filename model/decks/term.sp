Dobbit block measurements: read termination current from the controller supply
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

* termination supply, measured; vdd only holds the code lines
vterm vterm 0 {vdd}
vcode vdd 0 {vdd}
vss vss 0 0

* trim codes at 200 ohm from the leg sweep
@TRIM@

* main legs 0 and 1 with term high: 100 ohm to each rail, driver off
rd 0 dterm 1k
roe 0 oeterm 1k
rtm vterm tterm 1k
xleg0 dterm oeterm tterm pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vterm vss drv_leg
xleg1 dterm oeterm tterm pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vterm vss drv_leg

* channel and the DRAM driving 34 ohm, swept low and high
xchan pad far dqchan
vdram src 0 0
rdram src far 34

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vdram 0 @VDD@ @VDD@
wrdata @WAVE@ i(vterm) v(pad)
.endc
.end
