Dobbit boost latch: set on each din edge, release after the delayed mon, no set on a reflection

vdd vdd 0 {vdd}
vss vss 0 0

* one slot of 10 ns for each release code: a 4 UI run up from 3.9 ns and a run down from
* 6.4 ns. The code changes 0.1 ns into the slot, well ahead of the first edge, as it would
* between bursts.
vr0 r0s 0 pulse(0 {vdd} 10.1n 80p 80p 9.92n 20n)
vr1 r1s 0 pulse(0 {vdd} 20.1n 80p 80p 19.92n 40n)
vr2 r2s 0 pulse(0 {vdd} 40.1n 80p 80p 39.92n 80n)
rr0 r0s r0 1k
rr1 r1s r1 1k
rr2 r2s r2 1k

* every pair selected
ren vdd en 1k
rs0 vdd s0 1k
rs1 vdd s1 1k
rs2 vdd s2 1k
rs3 vdd s3 1k

* din through a copy of the serialiser's last two stages, on its slice wire
vdin dinp 0 pulse(0 {vdd} 3.9n 60p 60p 2.44n 10n)
rdin dinp dinx 1k
xbufn dinb dinx vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xbufp dinb dinx vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdrvn din dinb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdrvp din dinb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
cdinw din 0 25f

* mon follows din 250 ps later, as the pad crossing and the monitor would. The far end's
* reflection comes back 1.6 ns after the pad crossing on the 0.8 ns channel, so 1.85 ns after
* each din edge mon flips for 150 ps. The three sources add in series.
vmon mon1 0 pulse(0 {vdd} 4.15n 60p 60p 2.44n 10n)
vrefl_hi mon2 mon1 pulse(0 {-vdd} 5.75n 60p 60p 90p 10n)
vrefl_lo mon3 mon2 pulse(0 {vdd} 8.25n 60p 60p 90p 10n)
rmon mon3 mon 300
cmonw mon 0 2f

xlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss bstlatch

* each pair drives the oe inputs of two boost legs
cb0 b0 0 65f
cb1 b1 0 65f
cb2 b2 0 65f
cb3 b3 0 65f

.control
set num_threads=1
save v(vdd) v(din) v(mon) v(b0) v(b1) v(b2) v(b3)
tran 5p 80.3n 0 10p

let vhalf = v(vdd)[0]/2
let slot = 10e-9
let run = 2.5e-9
let events = 0
let errors = 0
let wmin = 1
let wmax = 0
let ton = 0
let late = 0
let code = 0
while code < 8
  let edge = 0
  while edge < 2
    let te = code*slot + 3.93e-9 + edge*run
    let tm = te + 0.25e-9
    let tg = te + 1.85e-9
    let tnext = te + run - 20e-12
    let tfrom = te - 20e-12
    let tdin = 0
    if edge = 0
      meas tran tdin when v(din)=$&vhalf rise=1 from=$&tfrom
    else
      meas tran tdin when v(din)=$&vhalf fall=1 from=$&tfrom
    end
    let tlimit = tdin + 0.5*625e-12

    * each pair on within half a UI of din, off after mon agrees and before the next edge, and
    * never on again after its release. A reflection counts as an event only where every pair
    * has released before it; at a long code and a slow corner it can land while the boost is on.
    let last_off = 0
    let k = 0
    while k < 4
      let bon = 0
      let boff = 0
      let peak = 0
      meas tran bon when v(b$&k)=$&vhalf rise=1 from=$&tfrom
      meas tran boff when v(b$&k)=$&vhalf fall=1 from=$&bon
      if bon < tdin | bon > tlimit
        let errors = errors + 1
        echo "latch: code $&code edge $&edge pair $&k not on in time"
      end
      if boff < tm | boff > tnext | boff <= bon
        let errors = errors + 1
        echo "latch: code $&code edge $&edge pair $&k not released between mon and the next edge"
      else
        let last_off = max(last_off, boff)
        let tafter = boff + 50e-12
        meas tran peak max v(b$&k) from=$&tafter to=$&tnext
        if peak > vhalf
          let errors = errors + 1
          echo "latch: code $&code edge $&edge pair $&k on again after its release"
        end
      end
      if bon > tdin
        let ton = max(ton, bon - tdin)
      end
      if k = 0 & bon > tfrom & boff > bon
        let wmin = min(wmin, boff - bon)
        let wmax = max(wmax, boff - bon)
      end
      let k = k + 1
    end
    let events = events + 1
    if last_off > 0 & last_off < tg
      let events = events + 1
    else
      let late = late + 1
    end
    let edge = edge + 1
  end
  let code = code + 1
end

echo "events = $&events"
echo "errors = $&errors"
echo "reflections_during_boost = $&late"
let x = ton*1e12
echo "turn_on_max_ps = $&x"
let x = wmin*1e12
echo "width_min_ps = $&x"
let x = wmax*1e12
echo "width_max_ps = $&x"
.endc
.end
