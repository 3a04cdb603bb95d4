bias mirror output currents and compliance

vdd vdd 0 {vdd}
vss vss 0 0

* reference current into iref
iref1 vdd iref1 50u
rref1 vdd iref1 1meg
iref2 vdd iref2 50u
rref2 vdd iref2 1meg

* outputs into the consumer diode
x1 iref1 mon1 rx1 dq1 vdd vss bias
vam_mon mon1 mond 0
vam_rx rx1 rxd 0
vam_dq dq1 dqd 0
xdmon mond mond 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrx rxd rxd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xddq dqd dqd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* outputs held at a swept voltage
x2 iref2 out2 out2 out2 vdd vss bias
vout out2 0 0.7

.control
set num_threads=1
op
let imon = i(vam_mon)*1e6
let irx = i(vam_rx)*1e6
let idq = i(vam_dq)*1e6
let vmon = v(mond)
let vref = v(iref1)
echo "ibias_mon_ua = $&imon"
echo "ibias_rx_ua = $&irx"
echo "ibias_dq_ua = $&idq"
echo "ibias_pin_v = $&vmon"
echo "iref_pin_v = $&vref"
dc vout 0.4 1.0 0.02
let iout = i(vout)/3*1e6
let imax = maximum(iout)
let imin = minimum(iout)
let dev = 100*max(abs(imax - 50), abs(imin - 50))/50
echo "ibias_min_ua = $&imin"
echo "ibias_max_ua = $&imax"
echo "ibias_dev_pct = $&dev"
.endc
.end
