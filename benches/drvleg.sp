drv_leg group of four into the write channel

vdd vdd 0 {vdd}
vss vss 0 0

* trim codes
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

* calibration leg, off after the code search
vdcal dcals 0 {vdd}
voecal oecals 0 {vdd}
rdcal dcals dcal 1k
roecal oecals oecal 1k
rtcal tcal 0 1k
xcal dcal oecal tcal pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 padcal vdd vss drv_leg
vpadcal padcal 0 dc {vdd/2} ac 1

* oe up with d high, oe up with d low, a data edge each way, then term
vd ds 0 pwl(0 {vdd} 1.96n {vdd} 2.04n 0 3.46n 0 3.54n {vdd} 4.46n {vdd} 4.54n 0)
voe oes 0 pwl(0 0 0.46n 0 0.54n {vdd} 1.46n {vdd} 1.54n 0 2.46n 0 2.54n {vdd})
vterm terms 0 pwl(0 0 4.96n 0 5.04n {vdd})
rd ds d 1k
rterm terms term 1k

* one 50 ohm driver, oe driven in pairs as the boost latch does
roea oes oea 1k
roeb oes oeb 1k
x0 d oea term pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
x1 d oea term pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
x2 d oeb term pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg
x3 d oeb term pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vdd vss drv_leg

* channel, ended in 100 ohm to each rail on its own supply
cnear pad 0 200f
tline pad 0 far 0 z0=50 td=0.8n
cfar far 0 200f
vddram vddram 0 {vdd}
rfup vddram far 100
rfdn far 0 100

.control
set num_threads=1
op
let vs = v(vdd)
set svdd = "$&vs"
setplot const
let vsup = $svdd
let vhalf = vsup/2

* pull-up code by successive approximation, then the nearer neighbour
let code = 0
let step = 32
while step > 0.5
  let try = code + step
  let rem = try
  let bit = 0
  while bit < 6
    let vb = (rem - 2*floor(rem/2))*vsup
    alter vp$&bit dc = $&vb
    let rem = floor(rem/2)
    let bit = bit + 1
  end
  op
  let ic = i(vpadcal)
  set sic = "$&ic"
  setplot const
  destroy all
  if (vsup - vhalf)/($sic) > 200
    let code = try
  end
  let step = step/2
end
let rnear = vector(2)
let k = 0
while k < 2
  let rem = code + k
  if rem > 63
    let rem = 63
  end
  let bit = 0
  while bit < 6
    let vb = (rem - 2*floor(rem/2))*vsup
    alter vp$&bit dc = $&vb
    let rem = floor(rem/2)
    let bit = bit + 1
  end
  op
  let ic = i(vpadcal)
  set sic = "$&ic"
  setplot const
  destroy all
  let rnear[k] = (vsup - vhalf)/($sic)
  let k = k + 1
end
if abs(rnear[1] - 200) < abs(rnear[0] - 200)
  let code = code + 1
end
if code > 63
  let code = 63
end
let pcode = code

alter vdcal dc = 0
* pull-down code by successive approximation, then the nearer neighbour
let code = 0
let step = 32
while step > 0.5
  let try = code + step
  let rem = try
  let bit = 0
  while bit < 6
    let vb = (rem - 2*floor(rem/2))*vsup
    alter vn$&bit dc = $&vb
    let rem = floor(rem/2)
    let bit = bit + 1
  end
  op
  let ic = i(vpadcal)
  set sic = "$&ic"
  setplot const
  destroy all
  if -vhalf/($sic) > 200
    let code = try
  end
  let step = step/2
end
let rnear = vector(2)
let k = 0
while k < 2
  let rem = code + k
  if rem > 63
    let rem = 63
  end
  let bit = 0
  while bit < 6
    let vb = (rem - 2*floor(rem/2))*vsup
    alter vn$&bit dc = $&vb
    let rem = floor(rem/2)
    let bit = bit + 1
  end
  op
  let ic = i(vpadcal)
  set sic = "$&ic"
  setplot const
  destroy all
  let rnear[k] = -vhalf/($sic)
  let k = k + 1
end
if abs(rnear[1] - 200) < abs(rnear[0] - 200)
  let code = code + 1
end
if code > 63
  let code = 63
end
let ncode = code

* apply both codes
let rem = pcode
let bit = 0
while bit < 6
  let vb = (rem - 2*floor(rem/2))*vsup
  alter vp$&bit dc = $&vb
  let rem = floor(rem/2)
  let bit = bit + 1
end
let rem = ncode
let bit = 0
while bit < 6
  let vb = (rem - 2*floor(rem/2))*vsup
  alter vn$&bit dc = $&vb
  let rem = floor(rem/2)
  let bit = bit + 1
end
alter voecal dc = 0
echo "pcode = $&pcode"
echo "ncode = $&ncode"

* pad capacitance of one leg with its drivers off
ac lin 1 800meg 800meg
let cpad = abs(imag(i(vpadcal)))/(2*pi*800e6)*1e15
set scpad = "$&cpad"
setplot const
destroy all

tran 5p 5.6n

* settled levels
meas tran vmid find v(pad) at=0.45n
meas tran vup find v(pad) at=1.45n
meas tran vlo find v(pad) at=3.45n
meas tran vhi find v(pad) at=4.45n

* oe to pad, pull-up and pull-down
let vup50 = (vmid + vup)/2
let vdn50 = (vmid + vlo)/2
let toe1 = 0
let toe2 = 0
let tp1 = 0
let tp2 = 0
let toe3 = 0
let tp3 = 0
meas tran toe1 when v(oea)=$&vhalf rise=1 from=0.3n
meas tran tp1 when v(pad)=$&vup50 rise=1 from=0.3n
meas tran toe3 when v(oea)=$&vhalf fall=1 from=1.3n
meas tran tp3 when v(pad)=$&vup50 fall=1 from=1.3n
meas tran toe2 when v(oea)=$&vhalf rise=1 from=2.3n
meas tran tp2 when v(pad)=$&vdn50 fall=1 from=2.3n
let oeup = (tp1 - toe1)*1e12
let oedn = (tp2 - toe2)*1e12
let oeoff = (tp3 - toe3)*1e12

* pad edges with oe high
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
let vpadmid = (vhi + vlo)/2
let tr20 = 0
let tr80 = 0
let tf20 = 0
let tf80 = 0
let td1 = 0
let td2 = 0
let tpd1 = 0
let tpd2 = 0
meas tran tr20 when v(pad)=$&v20 rise=1 from=3.3n
meas tran tr80 when v(pad)=$&v80 rise=1 from=3.3n
meas tran tf80 when v(pad)=$&v80 fall=1 from=4.3n
meas tran tf20 when v(pad)=$&v20 fall=1 from=4.3n
meas tran td1 when v(d)=$&vhalf rise=1 from=3.3n
meas tran tpd1 when v(pad)=$&vpadmid rise=1 from=3.3n
meas tran td2 when v(d)=$&vhalf fall=1 from=4.3n
meas tran tpd2 when v(pad)=$&vpadmid fall=1 from=4.3n
let erise = (tr80 - tr20)*1e12
let efall = (tf20 - tf80)*1e12
let dpadr = (tpd1 - td1)*1e12
let dpadf = (tpd2 - td2)*1e12

* input charge per leg
meas tran qd integ i(vd) from=3.4n to=4.2n
meas tran qoe integ i(voe) from=0.4n to=1.2n
meas tran qterm integ i(vterm) from=4.9n to=5.6n
let cind = -qd/vsup/4*1e15
let cinoe = -qoe/vsup/4*1e15
let cinterm = -qterm/vsup/4*1e15
let cpad = $scpad

* supply energy per data edge, static current removed
meas tran ilo avg i(vdd) from=3.3n to=3.45n
meas tran ihi avg i(vdd) from=4.3n to=4.45n
meas tran qrise integ i(vdd) from=3.45n to=4.45n
meas tran qfall integ i(vdd) from=4.45n to=4.95n
let erisej = -vsup*(qrise - ilo*(tpd1 - 3.45e-9) - ihi*(4.45e-9 - tpd1))
let efallj = -vsup*(qfall - ihi*(tpd2 - 4.45e-9) - ilo*(4.95e-9 - tpd2))
let eedge = (erisej + efallj)/2*1e12

* a measure that did not fire leaves zero behind
let ok = 1
if tp1 = 0 | tp2 = 0 | tp3 = 0 | tr20 = 0 | tr80 = 0 | tf20 = 0 | tf80 = 0 | tpd1 = 0 | tpd2 = 0
  let ok = 0
end
if ok = 0
  let oeup = 1e6
  let oedn = 1e6
  let oeoff = 1e6
  let erise = 1e6
  let efall = 1e6
  let dpadr = 1e6
  let dpadf = 1e6
end
let edge = max(erise, efall)
let oepad = max(oeup, oedn)

echo "pad_high_v = $&vhi"
echo "pad_low_v = $&vlo"
echo "edge_rise_ps = $&erise"
echo "edge_fall_ps = $&efall"
echo "edge_ps = $&edge"
echo "oe_to_pad_up_ps = $&oeup"
echo "oe_to_pad_dn_ps = $&oedn"
echo "oe_to_pad_ps = $&oepad"
echo "oe_off_to_pad_ps = $&oeoff"
echo "d_to_pad_rise_ps = $&dpadr"
echo "d_to_pad_fall_ps = $&dpadf"
echo "edge_energy_pj = $&eedge"
echo "cin_d_ff = $&cind"
echo "cin_oe_ff = $&cinoe"
echo "cin_term_ff = $&cinterm"
echo "cpad_leg_ff = $&cpad"
.endc
.end
