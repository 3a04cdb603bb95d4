Dobbit Vref DAC: transfer over all codes and slicer kickback

Vsup vdd 0 {vdd}

* code from the register block
Vc0 c0_src 0 dc 0
Vc1 c1_src 0 dc 0
Vc2 c2_src 0 dc 0
Vc3 c3_src 0 dc 0
Vc4 c4_src 0 dc {vdd}
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k

Xdac c0 c1 c2 c3 c4 vref_rx vdd 0 vrefdac

* 800 MHz strobe pair
Vckr ckr_src 0 dc 0 pulse(0 {vdd} 1.225n 50p 50p 575p 1.25n)
Vckf ckf_src 0 dc {vdd} pulse({vdd} 0 1.225n 50p 50p 575p 1.25n)
Rckr ckr_src ckr 50
Rckf ckf_src ckf 50

* data at +-60 mV, bit k centred on 1.25 ns + k x 625 ps
Vdata dq_src 0 dc {vdd/2} pwl(
+ 0n {vdd/2-0.06} 1.5225n {vdd/2-0.06} 1.6025n {vdd/2+0.06} 2.1475n {vdd/2+0.06}
+ 2.2275n {vdd/2-0.06} 4.6475n {vdd/2-0.06} 4.7275n {vdd/2+0.06} 6.5225n {vdd/2+0.06}
+ 6.6025n {vdd/2-0.06} 8.3975n {vdd/2-0.06} 8.4775n {vdd/2+0.06} 9.0225n {vdd/2+0.06}
+ 9.1025n {vdd/2-0.06} 10.2725n {vdd/2-0.06} 10.3525n {vdd/2+0.06} 10.8975n {vdd/2+0.06} )
Rdata dq_src dq 50

* rise and fall slicers fire, the calibration comparator stays in reset
Xrise dq vref_rx ckr qr qbr vdd 0 slicer
Xfall dq vref_rx ckf qf qbf vdd 0 slicer
Xcal dq vref_rx 0 qc qbc vdd 0 slicer

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"

* transfer, vref_rx = vdd x (0.34 + 0.01 code)
set code_s = 0
set inl_s = 0
set v16_s = 0
repeat 32
  let code = $code_s
  let lv0 = (code % 2)*$vsup
  let lv1 = (floor(code/2) % 2)*$vsup
  let lv2 = (floor(code/4) % 2)*$vsup
  let lv3 = (floor(code/8) % 2)*$vsup
  let lv4 = (floor(code/16) % 2)*$vsup
  alter @vc0[dc] = $&lv0
  alter @vc1[dc] = $&lv1
  alter @vc2[dc] = $&lv2
  alter @vc3[dc] = $&lv3
  alter @vc4[dc] = $&lv4
  op
  let err = abs(v(vref_rx) - $vsup*(0.34 + 0.01*$code_s))
  if err gt $inl_s
    set inl_s = "$&err"
  end
  if $code_s = 16
    let v16 = v(vref_rx)
    set v16_s = "$&v16"
  end
  let nxt = $code_s + 1
  set code_s = "$&nxt"
end
let inl_mv = $inl_s*1e3
echo "vref_code16_v = $v16_s"
echo "vref_inl_mv = $&inl_mv"

* kickback at code 16
alter @vc0[dc] = 0
alter @vc1[dc] = 0
alter @vc2[dc] = 0
alter @vc3[dc] = 0
alter @vc4[dc] = $vsup
tran 1p 10.5n 0 5p
let v0 = v(vref_rx)[0]
let win = time ge 1.2n
let kick = vecmax(win*abs(v(vref_rx) - v0))
let kick_mv = kick*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
