Dobbit slicer: rise and fall slicers at vref +-60 mV, 800 MHz strobe

Vsup vdd 0 {vdd}

* strobe pair, first rise crossing at 1.25 ns
Vckr ckr_src 0 dc 0 pulse(0 {vdd} 1.225n 50p 50p 575p 1.25n)
Vckf ckf_src 0 dc {vdd} pulse({vdd} 0 1.225n 50p 50p 575p 1.25n)
Rckr ckr_src ckr 50
Rckf ckf_src ckf 50

* vref from a divider with its decoupling
Rref_hi vdd vref_mid 1k
Rref_lo vref_mid 0 1k
Cref vref_mid 0 1p
Rref vref_mid vref 100

* data, bit k centred on the sampling edge at 1.25 ns + k x 625 ps
Vdata dq_src 0 dc {vdd/2} ac 1 pwl(
+ 0n {vdd/2-0.06} 1.5225n {vdd/2-0.06} 1.6025n {vdd/2+0.06} 2.1475n {vdd/2+0.06}
+ 2.2275n {vdd/2-0.06} 4.6475n {vdd/2-0.06} 4.7275n {vdd/2+0.06} 6.5225n {vdd/2+0.06}
+ 6.6025n {vdd/2-0.06} 8.3975n {vdd/2-0.06} 8.4775n {vdd/2+0.06} 9.0225n {vdd/2+0.06}
+ 9.1025n {vdd/2-0.06} 10.2725n {vdd/2-0.06} 10.3525n {vdd/2+0.06} 10.8975n {vdd/2+0.06}
+ 10.9775n {vdd/2-0.06} 12.1475n {vdd/2-0.06} 12.2275n {vdd/2+0.06} 13.3975n {vdd/2+0.06}
+ 13.4775n {vdd/2-0.06} 14.0225n {vdd/2-0.06} 14.1025n {vdd/2+0.06} 15.2725n {vdd/2+0.06}
+ 15.3525n {vdd/2-0.06} )
Rdata dq_src dq 50

* slicers
Xrise dq vref ckr qr qbr vdd 0 slicer
Xfall dq vref ckf qf qbf vdd 0 slicer

* deserialiser input loads
Xlr_n lr qr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlr_p lr qr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlf_n lf qf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf_p lf qf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbr_n lbr qbr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbr_p lbr qbr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbf_n lbf qbf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbf_p lbf qbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
tran 1p 16.2n 0 2p
linearize v(ckr) v(ckf) v(qr) v(qf) v(vdd)

* expected bits, even ones go to the rise slicer
let half = v(vdd)[0]/2
compose bits values 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0
let dt = time[1]-time[0]
let ui = 625p
let nrise = 0
let nfall = 0
let wrong = 0
let tcq_worst = 0

let k = 0
while k < 24
  let ts = 1.25n + k*ui
  let idx = floor((ts + 0.5*ui)/dt + 0.5)
  if k % 2 = 0
    let qs = v(qr)
    let cks = v(ckr)
    let nrise = nrise + 1
  else
    let qs = v(qf)
    let cks = v(ckf)
    let nfall = nfall + 1
  end

  * decision read half a UI after its edge
  let bit = bits[k]
  let got = qs[idx] gt half
  if got ne bit
    let wrong = wrong + 1
  end

  * clock to q where q must move; a q that never moves counts the whole window
  if k ge 2
    if bits[k] ne bits[k-2]
      let win = (time ge ts-100p) and (time lt ts+500p)
      let ck_low = mean(win and (cks lt half))*length(win)
      if bit = 1
        let q_old = mean(win and (qs lt half))*length(win)
      else
        let q_old = mean(win and (qs gt half))*length(win)
      end
      let tcq = (q_old - ck_low)*dt
      if tcq gt tcq_worst
        let tcq_worst = tcq
      end
    end
  end
  let k = k + 1
end

let decisions = nrise
if nfall lt nrise
  let decisions = nfall
end
let clk_to_q_ps = tcq_worst*1e12
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
echo "clk_to_q_ps = $&clk_to_q_ps"

* input capacitance in reset, both slicers share dq
ac lin 1 1G 1G
let cin_inp_ff = abs(imag(i(vdata)))/(2*pi*1G)/2*1e15
echo "cin_inp_ff = $&cin_inp_ff"
alter @vdata[acmag] = 0
alter @vckr[acmag] = 1
ac lin 1 1G 1G
let cin_clk_ff = abs(imag(i(vckr)))/(2*pi*1G)*1e15
echo "cin_clk_ff = $&cin_clk_ff"
.endc
.end
