Dobbit slicer: data amplifier, dlymatch and both slicers at vref +-60 mV, 800 MHz strobe, and a slicer pair on the pad

Vsup vdd 0 {vdd}

* strobe at the pad, 150 mV about vdd/2, first rise crossing at 1.25 ns
Vdqs dqs_src 0 pulse({vdd/2-0.15} {vdd/2+0.15} 1.21n 80p 80p 545p 1.25n)
Rdqs dqs_src dqs 50

* vref from a divider with its decoupling, one tap for each amplifier and one for the pad pair
Rref_hi vdd vref_mid 1k
Rref_lo vref_mid 0 1k
Cref vref_mid 0 1p
Rref vref_mid vref 100
Rref_rx vref_mid vref_rx 100
Rref_d vref_mid vref_d 100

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

* The same bits from a source of their own straight on a second pair against vref, as the
* calibration comparator and the deser testbench drive it, clocked at each bit centre through
* 50 ohm with 50 ps edges.
Vckr_d ckr_d_src 0 dc 0 pulse(0 {vdd} 1.225n 50p 50p 575p 1.25n)
Vckf_d ckf_d_src 0 dc {vdd} pulse({vdd} 0 1.225n 50p 50p 575p 1.25n)
Rckr_d ckr_d_src ckr_d 50
Rckf_d ckf_d_src ckf_d 50
Vdata_d dq_d_src 0 dc {vdd/2} pwl(
+ 0n {vdd/2-0.06} 1.5225n {vdd/2-0.06} 1.6025n {vdd/2+0.06} 2.1475n {vdd/2+0.06}
+ 2.2275n {vdd/2-0.06} 4.6475n {vdd/2-0.06} 4.7275n {vdd/2+0.06} 6.5225n {vdd/2+0.06}
+ 6.6025n {vdd/2-0.06} 8.3975n {vdd/2-0.06} 8.4775n {vdd/2+0.06} 9.0225n {vdd/2+0.06}
+ 9.1025n {vdd/2-0.06} 10.2725n {vdd/2-0.06} 10.3525n {vdd/2+0.06} 10.8975n {vdd/2+0.06}
+ 10.9775n {vdd/2-0.06} 12.1475n {vdd/2-0.06} 12.2275n {vdd/2+0.06} 13.3975n {vdd/2+0.06}
+ 13.4775n {vdd/2-0.06} 14.0225n {vdd/2-0.06} 14.1025n {vdd/2+0.06} 15.2725n {vdd/2+0.06}
+ 15.3525n {vdd/2-0.06} )
Rdata_d dq_d_src dq_d 50
Xrise_d dq_d vref_d ckr_d qr_d qbr_d vdd 0 slicer
Xfall_d dq_d vref_d ckf_d qf_d qbf_d vdd 0 slicer

* deserialiser input loads
Xlr_n lr qr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlr_p lr qr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlf_n lf qf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlf_p lf qf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbr_n lbr qbr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbr_p lbr qbr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbf_n lbf qbf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbf_p lbf qbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlrd_n lrd qr_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlrd_p lrd qr_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlfd_n lfd qf_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlfd_p lfd qf_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbrd_n lbrd qbr_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbrd_p lbrd qbr_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlbfd_n lbfd qbf_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlbfd_p lbfd qbf_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save vdd dq dqs dm dm_b ckr ckf qr qf ckr_d ckf_d qr_d qf_d vdata#branch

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

* pass 0 is the amplified pair, pass 1 the pair on the pad
let pass = 0
while pass < 2
  if pass = 0
    set ck_rise = ckr
    set ck_fall = ckf
    set q_rise = qr
    set q_fall = qf
  else
    set ck_rise = ckr_d
    set ck_fall = ckf_d
    set q_rise = qr_d
    set q_fall = qf_d
  end
  let nrise = 0
  let nfall = 0
  let wrong = 0
  let tcq_worst = 0
  let moves = 0

  * each decision is read half a UI after its own clock edge, before the deserialiser takes it
  let k = 0
  while k < 24
    let edge = floor(k / 2) + 1
    set edge_now = "$&edge"
    let tck = -1
    let qread = -10
    if k % 2 = 0
      meas tran tck when v($ck_rise)=$vhalf rise=$edge_now
    else
      meas tran tck when v($ck_fall)=$vhalf rise=$edge_now
    end
    let tread = tck + 0.5 * ui
    if tck < 0 | tread > tend
      let wrong = wrong + 1
    else
      set tread_now = "$&tread"
      if k % 2 = 0
        meas tran qread find v($q_rise) at=$tread_now
        let nrise = nrise + 1
      else
        meas tran qread find v($q_fall) at=$tread_now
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
            meas tran tq when v($q_rise)=$vhalf td=$tck_now cross=1
          else
            meas tran tq when v($q_fall)=$vhalf td=$tck_now cross=1
          end
          let tcq = tq - tck
          if tq < 0 | tcq > 0.5 * ui
            let tcq = 0.5 * ui
          end
          if tcq gt tcq_worst
            let tcq_worst = tcq
          end
          let moves = moves + 1
        end
      end
    end
    let k = k + 1
  end

  * a lost clock edge leaves clock to q unmeasured, which must fail its row
  let decisions = nrise
  if nfall lt nrise
    let decisions = nfall
  end
  let clk_to_q_ps = tcq_worst * 1e12
  if decisions lt 12 | moves lt 1
    let clk_to_q_ps = 1e6
  end
  if pass = 0
    echo "decisions = $&decisions"
    echo "wrong_decisions = $&wrong"
    echo "clk_to_q_ps = $&clk_to_q_ps"
  else
    echo "direct_decisions = $&decisions"
    echo "direct_wrong_decisions = $&wrong"
    echo "direct_clk_to_q_ps = $&clk_to_q_ps"
  end
  let pass = pass + 1
end

* data pad input capacitance
ac lin 1 1G 1G
let cin_dq_ff = abs(imag(i(vdata))) / (2 * pi * 1G) * 1e15
echo "cin_dq_ff = $&cin_dq_ff"
.endc
.end
