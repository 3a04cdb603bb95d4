Dobbit release-speed ring: period of the divided output

vdd vdd 0 {vdd}
vss vss 0 0

* enable from the logic, through its output resistance
ven enp 0 pwl(0 0 1n 0 1.1n {vdd})
ren enp en 1k

* load: synchroniser flop input and the wire of the slice
xring en out vdd vss relring
xloadn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
cload out 0 20f

.control
set num_threads=1
save v(vdd) v(out) v(en) v(xring.ring1)
tran 40p 150n 0 40p
let vh = v(vdd)[0]/2
* The ring is timed from its second rising edge on, past its start, over four periods. Each
* rising edge of out comes eight ring periods after the one before, so one out period counted
* from there is enough.
let t2 = 0
let t3 = 0
let r2 = 0
let r3 = 0
meas tran r2 when v(xring.ring1)=vh rise=2 from=1.1n
meas tran r3 when v(xring.ring1)=vh rise=6 from=1.1n
meas tran t2 when v(out)=vh rise=1 from=$&r2
meas tran t3 when v(out)=vh rise=2 from=$&r2
let period = -1
if t3 > t2 & t2 > 0
  let period = (t3 - t2)*1e12
end
let ringp = -1
if r3 > r2 & r2 > 0
  let ringp = (r3 - r2)/4*1e12
end
echo "relring_period_ps = $&period"
echo "ring_period_ps = $&ringp"
.endc
.end
