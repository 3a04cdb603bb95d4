Dobbit deserialisers with the receive divider, as wired in the rx slice

.param ldshift = 200p

Vsup vdd 0 {vdd}

* delayed strobe taps, outb is outa plus half a UI
Voa  oa_src  0 dc 0 pulse(0 {vdd} 1.975n 50p 50p 575p 1.25n)
Voab oab_src 0 dc {vdd} pulse({vdd} 0 1.975n 50p 50p 575p 1.25n)
Vobb obb_src 0 dc {vdd} pulse({vdd} 0 2.2875n 50p 50p 575p 1.25n)
Roa  oa_src  outa 50
Roab oab_src outa_b 50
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
Xdiv outb_b en clk4 clk4d vdd 0 rxdiv
Xds_r qr outb_b clk4 r0 r1 r2 r3 vdd 0 deser4
Xds_f qf outb_b clk4 f0 f1 f2 f3 vdd 0 deser4
Cw_clk4 clk4 0 20f ; estimated wire load, clock to the logic

* FIFO write clock into a clock buffer of the logic
Xlw_n lw clk4d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlw_p lw clk4d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_clk4d clk4d 0 10f ; estimated wire load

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

* burst end: the strobe stops high after its fourth rising edge, and en drops 3.3 ns later
Vckr ckr_src 0 dc {vdd} pwl(0 {vdd} 2.2875n {vdd} 2.3375n 0 2.9125n 0 2.9625n {vdd}
+ 3.5375n {vdd} 3.5875n 0 4.1625n 0 4.2125n {vdd} 4.7875n {vdd} 4.8375n 0 5.4125n 0 5.4625n {vdd}
+ 6.0375n {vdd} 6.0875n 0 6.6625n 0 6.7125n {vdd})
Rckr ckr_src ckr 50
Venr enr_src 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)
Renr enr_src enr 1k
Xdiv_r ckr enr clk4_r clk4d_r vdd 0 rxdiv
Cw_clk4_r clk4_r 0 30f ; wire and both ld inputs
Cw_clk4d_r clk4d_r 0 20f ; wire and the logic clock buffer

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
tran 1p 37n 0 10p
linearize v(outb_b) v(clk4) v(clk4d) v(r0) v(r1) v(r2) v(r3) v(f0) v(f1) v(f2) v(f3) v(vdd) v(clk4_r) v(clk4d_r)
let half = v(vdd)[0]/2
let dt = time[1]-time[0]
let nlast = length(time) - 1

* expected bits, b0 is sampled at 2 ns
compose bits values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
let errors = 0
let nbits = 0
let lane_delta = 1
let lane_lead = 1
let lost = 0
let c4d_delay = -1
let c4d_margin = 1
let c4d_next = 1
let timed = 0

* six loads, both on the outb_b rising edge at L(4n)
let n = 1
while n le 6
  let t_load = 2.9375n + (4*n-1)*1.25n
  let iload = floor((t_load + 2n)/dt + 0.5)
  let base = 8*(n-1)
  let got = vector(8)
  let got[0] = v(r0)[iload] gt half
  let got[1] = v(f0)[iload] gt half
  let got[2] = v(r1)[iload] gt half
  let got[3] = v(f1)[iload] gt half
  let got[4] = v(r2)[iload] gt half
  let got[5] = v(f2)[iload] gt half
  let got[6] = v(r3)[iload] gt half
  let got[7] = v(f3)[iload] gt half
  let j = 0
  while j lt 8
    if got[j] ne bits[base+j]
      let errors = errors + 1
    end
    let nbits = nbits + 1
    let j = j + 1
  end

  * ld must outlast the load edge
  let win = (time ge t_load-100p) and (time lt t_load+600p)
  let ck_low = mean(win and (v(outb_b) lt half))*length(win)
  let ld_high = mean(win and (v(clk4) gt half))*length(win)
  let delta = (ld_high - ck_low)*dt
  if delta lt lane_delta
    let lane_delta = delta
  end

  * and must be set up before it; clk4 rises in the strobe period before
  let t_start = t_load - 1.25n
  let istart = floor(t_start/dt + 0.5)
  let iend = floor((t_load - 20p)/dt + 0.5)
  let win = (time ge t_start) and (time lt t_load - 20p)
  let ld_low = mean(win and (v(clk4) lt half))*length(win)
  let t_c4 = t_start + ld_low*dt
  let missing = (v(clk4)[istart] gt half) or (v(clk4)[iend] lt half)
  if missing
    let lost = 1
  end
  let win = (time ge t_load - 500p) and (time lt t_load + 100p)
  let ck_low = mean(win and (v(outb_b) lt half))*length(win)
  let lead = t_load - 500p + ck_low*dt - t_c4
  if lead lt lane_lead
    let lane_lead = lead
  end

  * clk4d rises once in the two strobe periods from t_start
  let iend = floor((t_start + 2.45n)/dt + 0.5)
  let win = (time ge t_start) and (time lt t_start + 2.45n)
  let wr_low = mean(win and (v(clk4d) lt half))*length(win)
  let t_c4d = t_start + wr_low*dt
  let missing = (v(clk4d)[istart] gt half) or (v(clk4d)[iend] lt half)
  if missing
    let lost = 1
  end
  let delay = t_c4d - t_c4
  if delay gt c4d_delay
    let c4d_delay = delay
  end

  * latest output change of this load, every output changes at most once here
  * An output that already holds its new bit has nothing to time, and a load where every output
  * does (the first load can find the outputs powered up in its nibble) gives no margin. An
  * output that should change and does not is lost.
  let t_last = 0
  let j = 0
  foreach out r0 f0 r1 f1 r2 f2 r3 f3
    let level = v($out)[istart] gt half
    let changed = (v($out)[iend] gt half) ne level
    let due = bits[base+j] ne level
    if changed
      let same = mean(win and ((v($out) gt half) eq level))*length(win)
      let t_change = t_start + same*dt
      if t_change gt t_last
        let t_last = t_change
      end
    end
    if due and not changed
      let lost = 1
    end
    let j = j + 1
  end
  if t_last gt 0
    let timed = timed + 1
    let margin = t_c4d - t_last
    if margin lt c4d_margin
      let c4d_margin = margin
    end
  end

  * the next clk4 starts the next load
  let t_next = t_start + 5n
  let inext = floor(t_next/dt + 0.5)
  let iend = floor((t_next + 1.23n)/dt + 0.5)
  if iend gt nlast
    let lost = 1
    let iend = nlast
  end
  let win = (time ge t_next) and (time lt t_next + 1.23n)
  let next_low = mean(win and (v(clk4) lt half))*length(win)
  let missing = (v(clk4)[inext] gt half) or (v(clk4)[iend] lt half)
  if missing
    let lost = 1
  end
  let to_next = t_next + next_low*dt - t_c4d
  if to_next lt c4d_next
    let c4d_next = to_next
  end
  let n = n + 1
end

* clk4d low in reset, raised by the last load without a later edge, and cleared by en
let reset_errors = 0
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let t_en = 0.95n
let t_held = 9.5n
let t_cleared = 12n
let ihold = floor(t_held/dt + 0.5)
let bad = mean((time lt t_en) and (v(clk4d) gt low)) gt 0
let reset_errors = reset_errors + bad
let bad = mean((time lt t_en) and (v(clk4d_r) gt low)) gt 0
let reset_errors = reset_errors + bad
let bad = v(clk4d_r)[ihold] lt high
let reset_errors = reset_errors + bad
let bad = mean((time ge t_cleared) and (v(clk4d_r) gt low)) gt 0
let reset_errors = reset_errors + bad

* a missing edge must fail the rows, not report a stale time
* Loads 2 to 6 of this data move at least one output each, so each of them must be timed.
if timed lt 5
  let lost = 1
end
if lost
  let c4d_delay = 1e-6
  let c4d_margin = -1e-6
  let c4d_next = -1e-6
  let lane_lead = -1e-6
end
echo "deser_errors = $&errors"
echo "deser_bits = $&nbits"
echo "deser_timed_loads = $&timed"
set lane_delta = "$&lane_delta"
let lane_delta_ps = lane_delta*1e12
echo "ld_after_clk_ps = $&lane_delta_ps"
let lane_lead_ps = lane_lead*1e12
echo "ld_before_clk_ps = $&lane_lead_ps"
let c4d_delay_ps = c4d_delay*1e12
let c4d_margin_ps = c4d_margin*1e12
let c4d_next_ps = c4d_next*1e12
echo "clk4d_delay_ps = $&c4d_delay_ps"
echo "clk4d_margin_ps = $&c4d_margin_ps"
echo "clk4d_to_next_load_ps = $&c4d_next_ps"
echo "clk4d_reset_errors = $&reset_errors"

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
