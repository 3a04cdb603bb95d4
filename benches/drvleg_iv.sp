drv_leg pull-up and pull-down resistance against trim code

vdd vdd 0 {vdd}
vss vss 0 0

* code bits, shared by both legs
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* leg driving high
rdu vdd du 1k
roeu vdd oeu 1k
rtu tu 0 1k
xup du oeu tu c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 padu vdd vss drv_leg
vpadu padu 0 {vdd/2}

* leg driving low
rdd dd 0 1k
roed vdd oed 1k
rtd td 0 1k
xdn dd oed td c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 padd vdd vss drv_leg
vpadd padd 0 {vdd/2}

.control
set num_threads=1
op
let vs = v(vdd)
set svdd = "$&vs"
setplot const
let vsup = $svdd
let vhalf = vsup/2
let rup = vector(64)
let rdn = vector(64)

* code sweep at vdd/2
let code = 0
while code < 64
  let rem = code
  let bit = 0
  while bit < 6
    let b = rem - 2*floor(rem/2)
    let vb = b*vsup
    alter vc$&bit dc = $&vb
    let rem = floor(rem/2)
    let bit = bit + 1
  end
  op
  let iu = i(vpadu)
  let id = i(vpadd)
  set siu = "$&iu"
  set sid = "$&id"
  setplot const
  destroy all
  let rup[code] = (vsup - vhalf)/($siu)
  let rdn[code] = -vhalf/($sid)
  let code = code + 1
end

* largest step and any step the wrong way
let stepp = 0
let stepn = 0
let wrong = 0
let code = 0
while code < 63
  let dp = 100*(rup[code] - rup[code+1])/rup[code]
  let dn = 100*(rdn[code] - rdn[code+1])/rdn[code]
  if dp > stepp
    let stepp = dp
  end
  if dn > stepn
    let stepn = dn
  end
  if dp < 0 | dn < 0
    let wrong = wrong + 1
  end
  let code = code + 1
end

* nearest code to 200 ohm
let pcode = 0
let ncode = 0
let code = 1
while code < 64
  if abs(rup[code] - 200) < abs(rup[pcode] - 200)
    let pcode = code
  end
  if abs(rdn[code] - 200) < abs(rdn[ncode] - 200)
    let ncode = code
  end
  let code = code + 1
end
let lo = pcode - 1
let hi = pcode + 1
if lo < 0
  let lo = 0
end
if hi > 63
  let hi = 63
end
let lsbp = (rup[lo] - rup[hi])/(hi - lo)
let lo = ncode - 1
let hi = ncode + 1
if lo < 0
  let lo = 0
end
if hi > 63
  let hi = 63
end
let lsbn = (rdn[lo] - rdn[hi])/(hi - lo)
let rp200 = rup[pcode]
let rn200 = rdn[ncode]
let rp0 = rup[0]
let rp63 = rup[63]
let rn0 = rdn[0]
let rn63 = rdn[63]

* linearity at the 200 ohm codes
let code = pcode
let bit = 0
while bit < 6
  let b = code - 2*floor(code/2)
  let vb = b*vsup
  alter vc$&bit dc = $&vb
  let code = floor(code/2)
  let bit = bit + 1
end
let padv = vector(3)
let padv[0] = 0.2
let padv[1] = 0.9
let padv[2] = 1.6
let rlinp = vector(3)
let k = 0
while k < 3
  let vp = padv[k]
  alter vpadu dc = $&vp
  op
  let iu = i(vpadu)
  set siu = "$&iu"
  setplot const
  destroy all
  let rlinp[k] = (vsup - padv[k])/($siu)
  let k = k + 1
end
let code = ncode
let bit = 0
while bit < 6
  let b = code - 2*floor(code/2)
  let vb = b*vsup
  alter vc$&bit dc = $&vb
  let code = floor(code/2)
  let bit = bit + 1
end
let rlinn = vector(3)
let k = 0
while k < 3
  let vp = padv[k]
  alter vpadd dc = $&vp
  op
  let id = i(vpadd)
  set sid = "$&id"
  setplot const
  destroy all
  let rlinn[k] = -padv[k]/($sid)
  let k = k + 1
end
let devp = 100*max(abs(rlinp[0] - rlinp[1]), abs(rlinp[2] - rlinp[1]))/rlinp[1]
let devn = 100*max(abs(rlinn[0] - rlinn[1]), abs(rlinn[2] - rlinn[1]))/rlinn[1]
let rp02 = rlinp[0]
let rp16 = rlinp[2]
let rn02 = rlinn[0]
let rn16 = rlinn[2]

echo "pcode_200 = $&pcode"
echo "ncode_200 = $&ncode"
echo "r_p_at_code = $&rp200"
echo "r_n_at_code = $&rn200"
echo "lsb_ohm_p = $&lsbp"
echo "lsb_ohm_n = $&lsbn"
echo "step_max_pct_p = $&stepp"
echo "step_max_pct_n = $&stepn"
echo "nonmonotonic_steps = $&wrong"
echo "r_p_code0 = $&rp0"
echo "r_p_code63 = $&rp63"
echo "r_n_code0 = $&rn0"
echo "r_n_code63 = $&rn63"
echo "r_p_pad0v2 = $&rp02"
echo "r_p_pad1v6 = $&rp16"
echo "r_n_pad0v2 = $&rn02"
echo "r_n_pad1v6 = $&rn16"
echo "lin_dev_pct_p = $&devp"
echo "lin_dev_pct_n = $&devn"
.endc
.end
