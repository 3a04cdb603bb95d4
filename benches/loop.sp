Dobbit boost loop: pad monitor delay and boost width against release code

vdd vdd 0 {vdd}
vss vss 0 0

* external Vref, divider with 1 kohm source
rvrefu vdd vref 2k
rvrefd vref 0 2k

* trim codes, set by the calibration below
vp0 pc0s 0 0
vp1 pc1s 0 0
vp2 pc2s 0 0
vp3 pc3s 0 0
vp4 pc4s 0 0
vp5 pc5s 0 0
vn0 nc0s 0 0
vn1 nc1s 0 0
vn2 nc2s 0 0
vn3 nc3s 0 0
vn4 nc4s 0 0
vn5 nc5s 0 0
rp0 pc0s pc0 1k
rp1 pc1s pc1 1k
rp2 pc2s pc2 1k
rp3 pc3s pc3 1k
rp4 pc4s pc4 1k
rp5 pc5s pc5 1k
rn0 nc0s nc0 1k
rn1 nc1s nc1 1k
rn2 nc2s nc2 1k
rn3 nc3s nc3 1k
rn4 nc4s nc4 1k
rn5 nc5s nc5 1k

* calibration: pad held at vdd/2 through rcal while the main legs pull, opened for the transient
vcal padcal 0 {vdd/2}
rcal pad padcal 1m

* release code and boost controls
vr0 r0s 0 0
vr1 r1s 0 0
vr2 r2s 0 0
rr0 r0s r0 1k
rr1 r1s r1 1k
rr2 r2s r2 1k
ven ens 0 {vdd}
ren ens en 1k
rs0 vdd s0 1k
rs1 vdd s1 1k
rs2 vdd s2 1k
rs3 vdd s3 1k
roe vdd oe 1k

* data: a run of two, then an isolated 1 from 3.625 ns to 4.25 ns, vdinhi holds din high for the pull-up calibration
vdin dinp 0 pwl(0 0 1.085n 0 1.165n {vdd} 2.335n {vdd} 2.415n 0 3.585n 0 3.665n {vdd}
+ 4.21n {vdd} 4.29n 0)
vdinhi dins dinp 0
rdin dins dinx 1k

* copy of the serialiser output stage, so din has its lane edge rate into 12 legs
xbufn dinb dinx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbufp dinb dinx vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xdrvn din dinb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrvp din dinb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58

* main legs
xmain0 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain1 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain2 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain3 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* boost legs, two for each pair
xboost0a din b0 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost0b din b0 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost1a din b1 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost1b din b1 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost2a din b2 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost2b din b2 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost3a din b3 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xboost3b din b3 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* monitor and latch
ibias vdd ibias 50u
rbias vdd ibias 1meg
xmon pad vref ibias mon vdd vss padmon
xlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch

* channel, DRAM end in 100 ohm to each rail
cnear pad 0 200f
tline pad 0 far 0 z0=50 td=0.8n
cfar far 0 200f
rfup vdd far 100
rfdn far 0 100

* monitor alone, 100 mV steps about Vref from a 50 ohm source, loaded a little above the latch input
rtrefu vdd tvref 2k
rtrefd tvref 0 2k
vstep steps 0 pwl(0 {vdd/2-0.1} 0.46n {vdd/2-0.1} 0.54n {vdd/2+0.1} 1.46n {vdd/2+0.1} 1.54n {vdd/2-0.1})
rstep steps tpad 50
ctpad tpad 0 200f
ibiast vdd ibiast 50u
rbiast vdd ibiast 1meg
xtmon tpad tvref ibiast tmon vdd vss padmon
xtloadn tmonb tmon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtloadp tmonb tmon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
ctload tmon 0 3f

.control
set num_threads=1
op
let vs = v(vdd)
set svdd = "$&vs"
setplot const
let vsup = $svdd
let vhalf = vsup/2

* trim codes: successive approximation to the strongest code still above 200 ohm, then the nearer of it and the next
alter ven dc = 0
let pcode = 0
let ncode = 0
let rupa = 0
let rdna = 0
let step = 0
while step < 8
  if step < 6
    let wt = 2^(5 - step)
  else
    let wt = step - 6
  end
  let ptry = pcode + wt
  let ntry = ncode + wt
  let k = 0
  while k < 6
    let vb = (floor(ptry/2^k) - 2*floor(ptry/2^(k+1)))*vsup
    alter vp$&k dc = $&vb
    let vb = (floor(ntry/2^k) - 2*floor(ntry/2^(k+1)))*vsup
    alter vn$&k dc = $&vb
    let k = k + 1
  end
  alter vdinhi dc = $&vsup
  op
  let ical = i(vcal)
  set siu = "$&ical"
  destroy all
  alter vdinhi dc = 0
  op
  let ical = i(vcal)
  set sid = "$&ical"
  setplot const
  destroy all
  let rup = 4*(vsup - vhalf)/($siu)
  let rdn = -4*vhalf/($sid)
  if step < 6
    if rup > 200
      let pcode = ptry
    end
    if rdn > 200
      let ncode = ntry
    end
  end
  if step = 6
    let rupa = rup
    let rdna = rdn
  end
  if step = 7
    if pcode < 63 & abs(rup - 200) < abs(rupa - 200)
      let pcode = pcode + 1
    end
    if ncode < 63 & abs(rdn - 200) < abs(rdna - 200)
      let ncode = ncode + 1
    end
  end
  let step = step + 1
end
let k = 0
while k < 6
  let vb = (floor(pcode/2^k) - 2*floor(pcode/2^(k+1)))*vsup
  alter vp$&k dc = $&vb
  let vb = (floor(ncode/2^k) - 2*floor(ncode/2^(k+1)))*vsup
  alter vn$&k dc = $&vb
  let k = k + 1
end
alter rcal 1e12
alter ven dc = $&vsup
echo "pcode = $&pcode"
echo "ncode = $&ncode"

* one transient for each release code
let ui = 625e-12
let wrise = vector(8)
let wfall = vector(8)
let tmonr = 0
let tmonf = 0
let code = 0
while code < 8
  let k = 0
  while k < 3
    let vb = (floor(code/2^k) - 2*floor(code/2^(k+1)))*vsup
    alter vr$&k dc = $&vb
    let k = k + 1
  end
  save v(b0) v(pad) v(mon) v(din) v(tpad) v(tmon)
  tran 15p 5.8n

  * a measure that does not fire leaves its zero
  let on1 = 0
  let off1 = 0
  let on2 = 0
  let off2 = 0
  meas tran on1 when v(b0)=$&vhalf rise=1 from=3.625n
  meas tran on2 when v(b0)=$&vhalf rise=1 from=1.125n

  * each fall is taken after its own rise, the earlier pulse may still be high at the edge
  if on1 > 0
    meas tran off1 when v(b0)=$&vhalf fall=1 from=$&on1
  end
  if on2 > 0
    meas tran off2 when v(b0)=$&vhalf fall=1 from=$&on2
  end
  let wr = -1
  let wf = -1
  if on1 > 0 & off1 > on1 & on1 < 4.6e-9
    let wr = off1 - on1
  end
  if on2 > 0 & off2 > on2 & on2 < 2.3e-9
    let wf = off2 - on2
  end
  set swr = "$&wr"
  set swf = "$&wf"
  echo "code $&code: isolated bit $&wr s, run $&wf s"
  if code = 0
    let tr = 0
    let tf = 0
    let tin = 0
    let tinf = 0
    meas tran tr when v(tmon)=$&vhalf rise=1 from=0.3n
    meas tran tf when v(tmon)=$&vhalf fall=1 from=1.2n
    meas tran tin when v(tpad)=$&vhalf rise=1 from=0.3n
    meas tran tinf when v(tpad)=$&vhalf fall=1 from=1.2n
    let dr = -1
    let df = -1
    if tr > tin & tin > 0
      let dr = tr - tin
    end
    if tf > tinf & tinf > 0
      let df = tf - tinf
    end
    set sdr = "$&dr"
    set sdf = "$&df"
  end
  setplot const
  let wrise[code] = $swr
  let wfall[code] = $swf
  if code = 0
    let tmonr = $sdr
    let tmonf = $sdf
  end
  destroy all
  let code = code + 1
end

* figures
let tmon = max(tmonr, tmonf)
if tmonr < 0 | tmonf < 0
  let tmon = -1
end
let tmonr_ps = tmonr*1e12
let tmonf_ps = tmonf*1e12
let tmon_ps = tmon*1e12
echo "padmon_rise_ps = $&tmonr_ps"
echo "padmon_fall_ps = $&tmonf_ps"
echo "padmon_delay_ps = $&tmon_ps"
let code = 0
while code < 8
  let wps = wrise[code]*1e12
  let wui = wrise[code]/ui
  let wfps = wfall[code]*1e12
  if wrise[code] < 0
    let wui = -1
  end
  echo "boost_width_ps_r$&code = $&wps"
  echo "boost_width_ui_r$&code = $&wui"
  echo "boost_width_run_ps_r$&code = $&wfps"
  let code = code + 1
end
.endc
.end
