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

* calibration replicas, each held at vdd/2, one pulling up and one pulling down
rrepu vdd repu 1k
rrepd repd 0 1k
rrepoe vdd repoe 1k
xrepup repu repoe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 padup vdd vss drv_leg
xrepdn repd repoe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 paddn vdd vss drv_leg
vcalup padup 0 {vdd/2}
vcaldn paddn 0 {vdd/2}

* release code, one slot of 3.75 ns for each code, changed while the boost is off
vr0 r0s 0 pwl(0 0 3.860n 0 3.940n {vdd} 7.610n {vdd} 7.690n 0 11.360n 0 11.440n {vdd}
+ 15.110n {vdd} 15.190n 0 18.860n 0 18.940n {vdd} 22.610n {vdd} 22.690n 0 26.360n 0
+ 26.440n {vdd})
vr1 r1s 0 pwl(0 0 3.860n 0 3.940n 0 7.610n 0 7.690n {vdd} 11.360n {vdd} 11.440n {vdd}
+ 15.110n {vdd} 15.190n 0 18.860n 0 18.940n 0 22.610n 0 22.690n {vdd} 26.360n {vdd}
+ 26.440n {vdd})
vr2 r2s 0 pwl(0 0 3.860n 0 3.940n 0 7.610n 0 7.690n 0 11.360n 0 11.440n 0 15.110n 0
+ 15.190n {vdd} 18.860n {vdd} 18.940n {vdd} 22.610n {vdd} 22.690n {vdd} 26.360n {vdd}
+ 26.440n {vdd})
rr0 r0s r0 1k
rr1 r1s r1 1k
rr2 r2s r2 1k

* boost and write enables
rens vdd en 1k
rs0 vdd s0 1k
rs1 vdd s1 1k
rs2 vdd s2 1k
rs3 vdd s3 1k
roe vdd oe 1k

* data: in every slot a run edge up and, 3 UI later, a run edge down
vdin dinp 0 pwl(0 0 0.260n 0 0.340n {vdd} 2.135n {vdd} 2.215n 0 4.010n 0 4.090n {vdd}
+ 5.885n {vdd} 5.965n 0 7.760n 0 7.840n {vdd} 9.635n {vdd} 9.715n 0 11.510n 0 11.590n {vdd}
+ 13.385n {vdd} 13.465n 0 15.260n 0 15.340n {vdd} 17.135n {vdd} 17.215n 0 19.010n 0
+ 19.090n {vdd} 20.885n {vdd} 20.965n 0 22.760n 0 22.840n {vdd} 24.635n {vdd} 24.715n 0
+ 26.510n 0 26.590n {vdd} 28.385n {vdd} 28.465n 0)
rdin dinp dinx 1k

* copy of the serialiser's last two stages and the din wire, so din has its lane edge rate
xbufn dinb dinx vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xbufp dinb dinx vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdrvn din dinb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdrvp din dinb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
cdinw din 0 25f

* main legs
xmain0 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain1 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain2 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
xmain3 din oe 0 pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* boost legs, two for each pair; the current of xboost0a times the boost at the pad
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
ibias vdd ibias 50u
rbias vdd ibias 1meg
xmon pad vref ibias mon vdd vss padmon
xlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch
cmonw mon 0 2f

* channel, DRAM end in 100 ohm to each rail
cnear pad 0 200f
tline pad 0 far 0 z0=50 td=0.8n
cfar far 0 200f
rfup vdd far 100
rfdn far 0 100

* monitor alone, 100 mV steps about Vref from a 50 ohm source, loaded by the latch's two mon
* inverters and the mon wire of the slice
rtrefu vdd tvref 2k
rtrefd tvref 0 2k
vstep steps 0 pwl(0 {vdd/2-0.1} 0.46n {vdd/2-0.1} 0.54n {vdd/2+0.1} 1.46n {vdd/2+0.1} 1.54n {vdd/2-0.1})
rstep steps tpad 50
ctpad tpad 0 200f
ibiast vdd ibiast 50u
rbiast vdd ibiast 1meg
xtmon tpad tvref ibiast tmon vdd vss padmon
xtloadn tmonb tmon vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xtloadp tmonb tmon vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
ctload tmon 0 4f

* The monitor trim loops and the boost state start from these guesses, because the operating
* point otherwise falls back on slow gmin stepping at every calibration step.
.nodeset v(xmon.vb)=0.75 v(xtmon.vb)=0.75 v(xmon.amir)=0.5 v(xtmon.amir)=0.5 v(xlatch.boost_b)=1.7

.control
set num_threads=1
op
let vs = v(vdd)
set svdd = "$&vs"
setplot const
let vsup = $svdd
let vhalf = vsup/2

* trim codes: successive approximation to the strongest code still above 200 ohm, then the nearer of it and the next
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
  op
  let iup = i(vcalup)
  let idn = i(vcaldn)
  set siu = "$&iup"
  set sid = "$&idn"
  setplot const
  destroy all
  let rup = (vsup - vhalf)/($siu)
  let rdn = -vhalf/($sid)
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
echo "pcode = $&pcode"
echo "ncode = $&ncode"

* one transient, release code k in the slot from 3.75k ns
* Widths are taken on run edges only. On an isolated bit the boost of the first edge may still
* be on at the second, and then it simply stays on and releases after the new crossing.
save v(din) v(b0) v(pad) v(mon) i(vsense) v(tpad) v(tmon)
tran 10p 30n 0 20p

let ui = 625e-12
let wrise = vector(8)
let wfall = vector(8)
let brise = vector(8)
let bfall = vector(8)
let code = 0
while code < 8
  let ts = code*3.75e-9 + 0.1e-9
  let te = ts + 3.75e-9

  * a measure that does not fire keeps its old value, so each one is cleared first
  let tdr = 0
  let tdf = 0
  let bonr = 0
  let bofr = 0
  let bonf = 0
  let boff = 0
  meas tran tdr when v(din)=$&vhalf rise=1 from=$&ts
  meas tran tdf when v(din)=$&vhalf fall=1 from=$&tdr
  meas tran bonr when v(b0)=$&vhalf rise=1 from=$&tdr
  meas tran bofr when v(b0)=$&vhalf fall=1 from=$&bonr
  meas tran bonf when v(b0)=$&vhalf rise=1 from=$&tdf
  meas tran boff when v(b0)=$&vhalf fall=1 from=$&bonf

  * boost at the pad: the sensed leg current crosses half of its value just before release
  let ihr = 0
  let ihf = 0
  let pon_r = 0
  let poff_r = 0
  let pon_f = 0
  let poff_f = 0
  if bonr > tdr & bofr > bonr & bofr < tdf
    meas tran ihr find i(vsense) at=$&bofr
    let thr = ihr/2
    meas tran pon_r when i(vsense)=$&thr rise=1 from=$&tdr
    meas tran poff_r when i(vsense)=$&thr fall=1 from=$&bofr
  end
  if bonf > tdf & boff > bonf & boff < te
    meas tran ihf find i(vsense) at=$&boff
    let thf = ihf/2
    meas tran pon_f when i(vsense)=$&thf fall=1 from=$&tdf
    meas tran poff_f when i(vsense)=$&thf rise=1 from=$&boff
  end
  let wrise[code] = -1
  let wfall[code] = -1
  let brise[code] = -1
  let bfall[code] = -1
  if ihr > 0 & pon_r > tdr & poff_r > pon_r & poff_r < tdf
    let wrise[code] = poff_r - pon_r
    let brise[code] = bofr - bonr
  end
  if ihf < 0 & pon_f > tdf & poff_f > pon_f & poff_f < te
    let wfall[code] = poff_f - pon_f
    let bfall[code] = boff - bonf
  end

  * turn-on and loop timing, from the first slot
  if code = 0
    let tpr = 0
    let tpf = 0
    let tmr = 0
    let tmf = 0
    meas tran tpr when v(pad)=$&vhalf rise=1 from=$&tdr
    meas tran tpf when v(pad)=$&vhalf fall=1 from=$&tdf
    meas tran tmr when v(mon)=$&vhalf rise=1 from=$&tpr
    meas tran tmf when v(mon)=$&vhalf fall=1 from=$&tpf
    let dbr = -1
    let dbf = -1
    let dpr = -1
    let dpf = -1
    let cpr = -1
    let cpf = -1
    let cmr = -1
    let cmf = -1
    if bonr > tdr
      let dbr = bonr - tdr
    end
    if bonf > tdf
      let dbf = bonf - tdf
    end
    if wrise[0] > 0
      let dpr = pon_r - tdr
    end
    if wfall[0] > 0
      let dpf = pon_f - tdf
    end
    if tpr > tdr & tmr > tpr
      let cpr = tpr - tdr
      let cmr = tmr - tpr
    end
    if tpf > tdf & tmf > tpf
      let cpf = tpf - tdf
      let cmf = tmf - tpf
    end
  end
  let code = code + 1
end

* monitor alone
let tr = 0
let tf = 0
let tin = 0
let tinf = 0
meas tran tin when v(tpad)=$&vhalf rise=1 from=0.3n
meas tran tinf when v(tpad)=$&vhalf fall=1 from=1.2n
meas tran tr when v(tmon)=$&vhalf rise=1 from=0.3n
meas tran tf when v(tmon)=$&vhalf fall=1 from=1.2n
let tmonr = -1
let tmonf = -1
if tr > tin & tin > 0
  let tmonr = tr - tin
end
if tf > tinf & tinf > 0
  let tmonf = tf - tinf
end

* figures
let tmon = max(tmonr, tmonf)
if tmonr < 0 | tmonf < 0
  let tmon = -1
end
let x = tmonr*1e12
if tmonr < 0
  let x = -1
end
echo "padmon_rise_ps = $&x"
let x = tmonf*1e12
if tmonf < 0
  let x = -1
end
echo "padmon_fall_ps = $&x"
let x = tmon*1e12
if tmon < 0
  let x = -1
end
echo "padmon_delay_ps = $&x"
let x = max(dbr, dbf)*1e12
if dbr < 0 | dbf < 0
  let x = -1
end
echo "din_to_boost_ps = $&x"
let x = dbr*1e12
if dbr < 0
  let x = -1
end
echo "din_to_boost_rise_ps = $&x"
let x = dbf*1e12
if dbf < 0
  let x = -1
end
echo "din_to_boost_fall_ps = $&x"
let x = dpr*1e12
if dpr < 0
  let x = -1
end
echo "din_to_boost_pad_rise_ps = $&x"
let x = dpf*1e12
if dpf < 0
  let x = -1
end
echo "din_to_boost_pad_fall_ps = $&x"
let x = cpr*1e12
if cpr < 0
  let x = -1
end
echo "din_to_pad_cross_rise_ps = $&x"
let x = cpf*1e12
if cpf < 0
  let x = -1
end
echo "din_to_pad_cross_fall_ps = $&x"
let x = cmr*1e12
if cmr < 0
  let x = -1
end
echo "loop_padmon_rise_ps = $&x"
let x = cmf*1e12
if cmf < 0
  let x = -1
end
echo "loop_padmon_fall_ps = $&x"

* the headline width is the mean of the rising and the falling run edge
let code = 0
let inwindow = 0
while code < 8
  let w = (wrise[code] + wfall[code])/2
  let wui = w/ui
  if wrise[code] < 0 | wfall[code] < 0
    let w = -1e-12
    let wui = -1
  end
  if wui >= 0.7 & wui <= 1.0
    let inwindow = inwindow + 1
  end
  let x = w*1e12
  echo "boost_width_ps_r$&code = $&x"
  echo "boost_width_ui_r$&code = $&wui"
  let x = wrise[code]*1e12
  if wrise[code] < 0
    let x = -1
  end
  echo "boost_width_rise_ps_r$&code = $&x"
  let x = wfall[code]*1e12
  if wfall[code] < 0
    let x = -1
  end
  echo "boost_width_fall_ps_r$&code = $&x"
  let x = brise[code]*1e12
  if brise[code] < 0
    let x = -1
  end
  echo "boost_b0_rise_ps_r$&code = $&x"
  let x = bfall[code]*1e12
  if bfall[code] < 0
    let x = -1
  end
  echo "boost_b0_fall_ps_r$&code = $&x"
  let code = code + 1
end
echo "codes_in_window = $&inwindow"
.endc
.end
