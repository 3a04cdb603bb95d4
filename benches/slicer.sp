Dobbit slicer: data amplifier, dlymatch and both slicers at vref +-60 mV, 800 MHz strobe

Vsup vdd 0 {vdd}

* strobe at the pad, 150 mV about vdd/2, first rise crossing at 1.25 ns
Vdqs dqs_src 0 pulse({vdd/2-0.15} {vdd/2+0.15} 1.21n 80p 80p 545p 1.25n)
Rdqs dqs_src dqs 50

* vref from a divider with its decoupling, one tap for each amplifier
Rref_hi vdd vref_mid 1k
Rref_lo vref_mid 0 1k
Cref vref_mid 0 1p
Rref vref_mid vref 100
Rref_rx vref_mid vref_rx 100

* bias currents from ideal sources, bench only
Ibias vdd ibias 50u
Ribias vdd ibias 1meg
Ibias_dq vdd ibias_dq 50u
Ribias_dq vdd ibias_dq 1meg

* data, bit k centred on strobe edge k at the pad (1.25 ns + k x 625 ps)
Vdata dq_src 0 dc {vdd/2} ac 1 pwl(
+ 0n {vdd/2-0.06} 1.5225n {vdd/2-0.06} 1.6025n {vdd/2+0.06} 2.1475n {vdd/2+0.06}
+ 2.2275n {vdd/2-0.06} 4.6475n {vdd/2-0.06} 4.7275n {vdd/2+0.06} 6.5225n {vdd/2+0.06}
+ 6.6025n {vdd/2-0.06} 8.3975n {vdd/2-0.06} 8.4775n {vdd/2+0.06} 9.0225n {vdd/2+0.06}
+ 9.1025n {vdd/2-0.06} 10.2725n {vdd/2-0.06} 10.3525n {vdd/2+0.06} 10.8975n {vdd/2+0.06}
+ 10.9775n {vdd/2-0.06} 12.1475n {vdd/2-0.06} 12.2275n {vdd/2+0.06} 13.3975n {vdd/2+0.06}
+ 13.4775n {vdd/2-0.06} 14.0225n {vdd/2-0.06} 14.1025n {vdd/2+0.06} 15.2725n {vdd/2+0.06}
+ 15.3525n {vdd/2-0.06} )
Rdata dq_src dq 50

* data path as in the receive slice
Xrxd dq vref_rx ibias_dq vdd dq_o vdd 0 rxstrobe
Xmatch dq_o dm dm_b vdd 0 dlymatch
Cw_dq dq 0 15f
Cw_dq_o dq_o 0 2f
Cw_dm dm 0 6f
Cw_dm_b dm_b 0 6f

* strobe path at code 0
* A second dlymatch stands in for the delay line at code 0, so the slicers sample the
* middle of each bit as they would with the trained code.
Xrxs dqs vref ibias vdd dqs_o vdd 0 rxstrobe
Xclk dqs_o ckr ckf vdd 0 dlymatch

* slicers
Xrise dm dm_b ckr qr qbr vdd 0 slicer
Xfall dm dm_b ckf qf qbf vdd 0 slicer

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
save vdd dq dqs dm dm_b ckr ckf qr qf vdata#branch

* supply of this corner
op
let vh = v(vdd) / 2
set vhalf = "$&vh"
destroy all

tran 2p 17.2n 0 5p
let tend = time[length(time) - 1]

* expected bits, even ones go to the rise slicer
compose bits values 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0
let ui = 625p
let nrise = 0
let nfall = 0
let wrong = 0
let tcq_worst = 0

* each decision is read half a UI after its own clock edge, before the deserialiser takes it
let k = 0
while k < 24
  let edge = floor(k / 2) + 1
  set edge_now = "$&edge"
  let tck = -1
  let qread = -10
  if k % 2 = 0
    meas tran tck when v(ckr)=$vhalf rise=$edge_now
  else
    meas tran tck when v(ckf)=$vhalf rise=$edge_now
  end
  let tread = tck + 0.5 * ui
  if tck < 0 | tread > tend
    let wrong = wrong + 1
  else
    set tread_now = "$&tread"
    if k % 2 = 0
      meas tran qread find v(qr) at=$tread_now
      let nrise = nrise + 1
    else
      meas tran qread find v(qf) at=$tread_now
      let nfall = nfall + 1
    end
    let bit = bits[k]
    let got = qread gt $vhalf
    if got ne bit | qread < -1
      let wrong = wrong + 1
    end

    * clock to q where q must move; a q that never moves counts the whole half UI
    if k ge 2
      if bits[k] ne bits[k - 2]
        set tck_now = "$&tck"
        let tq = -1
        if k % 2 = 0
          meas tran tq when v(qr)=$vhalf td=$tck_now cross=1
        else
          meas tran tq when v(qf)=$vhalf td=$tck_now cross=1
        end
        let tcq = tq - tck
        if tq < 0 | tcq > 0.5 * ui
          let tcq = 0.5 * ui
        end
        if tcq gt tcq_worst
          let tcq_worst = tcq
        end
      end
    end
  end
  let k = k + 1
end

let decisions = nrise
if nfall lt nrise
  let decisions = nfall
end
let clk_to_q_ps = tcq_worst * 1e12
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
echo "clk_to_q_ps = $&clk_to_q_ps"

* data pad input capacitance
ac lin 1 1G 1G
let cin_dq_ff = abs(imag(i(vdata))) / (2 * pi * 1G) * 1e15
echo "cin_dq_ff = $&cin_dq_ff"
.endc
.end
