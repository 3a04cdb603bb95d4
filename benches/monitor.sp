Dobbit pad monitor: pad to mon at 100 mV overdrive about vref, mon loaded by the boost latch

vdd vdd 0 {vdd}
vss vss 0 0

* vref from a divider, as on the board
rvrefu vdd vref 2k
rvrefd vref 0 2k

* bias current, bench only
ibias vdd ibias 50u
rbias vdd ibias 1meg

* pad in 100 mV steps about vdd/2 from a 50 ohm source, two rising and two falling edges
vstep steps 0 pulse({vdd/2-0.1} {vdd/2+0.1} 0.5n 80p 80p 0.92n 2n)
rstep steps pad 50
cpad pad 0 200f

* monitor, its mon on the slice wire and the latch's mon inputs
xmon pad vref ibias mon vdd vss padmon
cmonw mon 0 2f
xlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch

* latch idle: din low, boost pairs deselected, release code 0
rdin din 0 1k
ren en 0 1k
rr0 r0 0 1k
rr1 r1 0 1k
rr2 r2 0 1k
rs0 s0 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k

* The trim loop starts from these guesses, because the operating point otherwise falls back on
* slow gmin stepping.
.nodeset v(xmon.vb)=0.75 v(xmon.amir)=0.5

.control
set num_threads=1
save v(vdd) v(pad) v(mon)
tran 5p 4.6n 0 10p

let vhalf = v(vdd)[0]/2
let rise = 0
let fall = 0
let found = 0
let n = 0
while n < 2
  let tstart = 0.3e-9 + n*2e-9
  let tpr = 0
  let tpf = 0
  let tmr = 0
  let tmf = 0
  meas tran tpr when v(pad)=$&vhalf rise=1 from=$&tstart
  meas tran tpf when v(pad)=$&vhalf fall=1 from=$&tpr
  meas tran tmr when v(mon)=$&vhalf rise=1 from=$&tpr
  meas tran tmf when v(mon)=$&vhalf fall=1 from=$&tpf

  * a measure that does not fire keeps its old value, so each edge is checked for order
  if tpr > tstart & tmr > tpr & tpf > tmr & tmf > tpf
    let rise = max(rise, tmr - tpr)
    let fall = max(fall, tmf - tpf)
    let found = found + 1
  end
  let n = n + 1
end

if found = 2
  let x = rise*1e12
  echo "rise_ps = $&x"
  let x = fall*1e12
  echo "fall_ps = $&x"
  let x = max(rise, fall)*1e12
  echo "delay_ps = $&x"
else
  echo "monitor: mon did not follow every pad edge"
  quit 1
end
.endc
.end
