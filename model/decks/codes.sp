Dobbit block measurements: leg resistance and Vref DAC output against code
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0

* leg code, shared by both legs, stepped in a slow transient
@LEG_BITS@

* one leg pulling up and one pulling down, pads held at vdd/2, boost and term off
rdu vdd du 1k
roeu vdd oeu 1k
rtu tu 0 1k
xup du oeu tu c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 padu vdd vss drv_leg
vpadu padu 0 {vdd/2}
rdd dd 0 1k
roed vdd oed 1k
rtd td 0 1k
xdn dd oed td c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 padd vdd vss drv_leg
vpadd padd 0 {vdd/2}

* Vref DAC code, as bits of a swept code voltage
vvcode vcode 0 0
@VREF_BITS@
xdac v0 v1 v2 v3 v4 vref_rx vdac vss vrefdac
vdac vdac 0 {vdd}



.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p @LEG_STOP@ 0 20p
wrdata @LEG_WAVE@ i(vpadu) i(vpadd)
dc vvcode @VREF_SWEEP@
wrdata @VREF_WAVE@ v(vref_rx) i(vdac)
.endc
.end
