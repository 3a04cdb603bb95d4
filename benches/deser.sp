Dobbit deserialisers with the receive divider, as wired in the rx slice

.param ldshift = 200p

Vsup vdd 0 {vdd}

* delayed strobe taps, outb is outa plus half a UI
Voa  oa_src  0 dc 0 pulse(0 {vdd} 1.975n 50p 50p 575p 1.25n)
Voab oab_src 0 dc {vdd} pulse({vdd} 0 1.975n 50p 50p 575p 1.25n)
Vob  ob_src  0 dc 0 pulse(0 {vdd} 2.2875n 50p 50p 575p 1.25n)
Vobb obb_src 0 dc {vdd} pulse({vdd} 0 2.2875n 50p 50p 575p 1.25n)
Roa  oa_src  outa 50
Roab oab_src outa_b 50
Rob  ob_src  outb 50
Robb obb_src outb_b 50

* read enable opens in the preamble
Ven en_src 0 dc 0 pulse(0 {vdd} 1n 100p 100p 100n 200n)
Ren en_src en 1k

* vref from a divider with its decoupling
Rref_hi vdd vref_mid 1k
Rref_lo vref_mid 0 1k
Cref vref_mid 0 1p
Rref vref_mid vref 100

* PRBS7 data at +-100 mV, bit k centred on 2 ns + k x 625 ps
Vdata dq_src 0 dc {vdd/2} pwl(
+ 0n {vdd/2+0.1} 4.1475n {vdd/2+0.1} 4.2275n {vdd/2-0.1} 7.8975n {vdd/2-0.1}
+ 7.9775n {vdd/2+0.1} 8.5225n {vdd/2+0.1} 8.6025n {vdd/2-0.1} 11.6475n {vdd/2-0.1}
+ 11.7275n {vdd/2+0.1} 12.8975n {vdd/2+0.1} 12.9775n {vdd/2-0.1} 15.3975n {vdd/2-0.1}
+ 15.4775n {vdd/2+0.1} 16.0225n {vdd/2+0.1} 16.1025n {vdd/2-0.1} 16.6475n {vdd/2-0.1}
+ 16.7275n {vdd/2+0.1} 17.2725n {vdd/2+0.1} 17.3525n {vdd/2-0.1} 19.1475n {vdd/2-0.1}
+ 19.2275n {vdd/2+0.1} 21.6475n {vdd/2+0.1} 21.7275n {vdd/2-0.1} 22.8975n {vdd/2-0.1}
+ 22.9775n {vdd/2+0.1} 23.5225n {vdd/2+0.1} 23.6025n {vdd/2-0.1} 25.3975n {vdd/2-0.1}
+ 25.4775n {vdd/2+0.1} 26.0225n {vdd/2+0.1} 26.1025n {vdd/2-0.1} 26.6475n {vdd/2-0.1}
+ 26.7275n {vdd/2+0.1} 27.8975n {vdd/2+0.1} 27.9775n {vdd/2-0.1} 29.1475n {vdd/2-0.1}
+ 29.2275n {vdd/2+0.1} 31.0225n {vdd/2+0.1} 31.1025n {vdd/2-0.1} )
Rdata dq_src dq 50

* rx slice
Xsl_r dq vref outa qr qbr vdd 0 slicer
Xsl_f dq vref outa_b qf qbf vdd 0 slicer
Xdiv outb_b en clk4 vdd 0 rxdiv
Xds_r qr outb clk4 r0 r1 r2 r3 vdd 0 deser4
Xds_f qf outb_b clk4 f0 f1 f2 f3 vdd 0 deser4

* FIFO input loads
Xlr0_n lr0 r0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlr0_p lr0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlr1_n lr1 r1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlr1_p lr1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlr2_n lr2 r2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlr2_p lr2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlr3_n lr3 r3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlr3_p lr3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf0_n lf0 f0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlf0_p lf0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf1_n lf1 f1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlf1_p lf1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf2_n lf2 f2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlf2_p lf2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf3_n lf3 f3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xlf3_p lf3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold test: ld falls ldshift after the second clk edge, which must still load the 0 on d
Vckh ckh_src 0 dc 0 pulse(0 {vdd} 0.975n 50p 50p 575p 1.25n)
Rckh ckh_src ckh 50
Vdh dh_src 0 dc {vdd} pwl(0 {vdd} 1.6n {vdd} 1.65n 0)
Rdh dh_src dh 50
Vldh ldh_src 0 dc 0 pwl(0 0 0.3n 0 0.35n {vdd} {2.25n+ldshift-80p} {vdd} {2.25n+ldshift-30p} 0)
Rldh ldh_src ldh_in 50
Xbh1_n ldh_mid ldh_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbh1_p ldh_mid ldh_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xbh2_n ldh ldh_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xbh2_p ldh ldh_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_ldh ldh 0 10f ; wire to both deserialisers
Xds_h dh ckh ldh h0 h1 h2 h3 vdd 0 deser4

.control
set num_threads=1
tran 1p 34n 0 10p
linearize v(outb) v(outb_b) v(clk4) v(r0) v(r1) v(r2) v(r3) v(f0) v(f1) v(f2) v(f3) v(vdd)
let half = v(vdd)[0]/2
let dt = time[1]-time[0]

* expected bits, b0 is sampled at 2 ns
compose bits values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
let errors = 0
let nbits = 0
let lane_delta = 1
let lane_lead = 1

* six loads, rise at R(4n) and fall at F(4n)
let n = 1
while n le 6
  let t_rise = 2.3125n + (4*n-1)*1.25n
  let t_fall = t_rise + 625p
  let irise = floor((t_rise + 2n)/dt + 0.5)
  let ifall = floor((t_fall + 2n)/dt + 0.5)
  let base = 8*(n-1)
  let got = vector(8)
  let got[0] = v(r0)[irise] gt half
  let got[1] = v(f0)[ifall] gt half
  let got[2] = v(r1)[irise] gt half
  let got[3] = v(f1)[ifall] gt half
  let got[4] = v(r2)[irise] gt half
  let got[5] = v(f2)[ifall] gt half
  let got[6] = v(r3)[irise] gt half
  let got[7] = v(f3)[ifall] gt half
  let j = 0
  while j lt 8
    if got[j] ne bits[base+j]
      let errors = errors + 1
    end
    let nbits = nbits + 1
    let j = j + 1
  end

  * ld must outlast the fall edge that loads the fall deserialiser
  let win = (time ge t_fall-100p) and (time lt t_fall+600p)
  let ck_low = mean(win and (v(outb_b) lt half))*length(win)
  let ld_high = mean(win and (v(clk4) gt half))*length(win)
  let delta = (ld_high - ck_low)*dt
  if delta lt lane_delta
    let lane_delta = delta
  end

  * and must be set up before the rise edge that loads the rise deserialiser
  let win = (time ge t_rise-600p) and (time lt t_rise+100p)
  let ck_low = mean(win and (v(outb) lt half))*length(win)
  let ld_low = mean(win and (v(clk4) lt half))*length(win)
  let lead = (ck_low - ld_low)*dt
  if lead lt lane_lead
    let lane_lead = lead
  end
  let n = n + 1
end
echo "deser_errors = $&errors"
echo "deser_bits = $&nbits"
set lane_delta = "$&lane_delta"
let lane_delta_ps = lane_delta*1e12
echo "ld_after_clk_ps = $&lane_delta_ps"
let lane_lead_ps = lane_lead*1e12
echo "ld_before_clk_ps = $&lane_lead_ps"

* ld hold of deser4 by bisection on ldshift
set lo = -200e-12
set hi = 200e-12
set hold = 1
set shift = $hi
repeat 7
  alterparam ldshift = $shift
  reset
  tran 1p 3.2n 0 10p
  linearize v(ckh) v(ldh) v(h3) v(vdd)
  let half = v(vdd)[0]/2
  let dt = time[1]-time[0]
  let loaded = v(h3)[floor(3.1n/dt)] lt half
  if loaded
    let win = (time ge 2.0n) and (time lt 2.75n)
    let ck_low = mean(win and (v(ckh) lt half))*length(win)
    let ld_high = mean(win and (v(ldh) gt half))*length(win)
    let hold_now = (ld_high - ck_low)*dt
    set hold = "$&hold_now"
    set hi = $shift
  else
    set lo = $shift
  end
  let mid = ($lo + $hi)/2
  set shift = "$&mid"
end
let ld_hold_ps = $hold*1e12
let margin_ps = ($lane_delta - $hold)*1e12
echo "ld_hold_ps = $&ld_hold_ps"
echo "ld_hold_margin_ps = $&margin_ps"
.endc
.end
