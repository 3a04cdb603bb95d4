strobe path at every delay code, and the matched data path
* Delays run from the DQS pad crossing vref to a sampling edge crossing vdd/2 (outa rising after a
* rising strobe, outa_b rising after a falling one), on the first strobe cycle after the preamble.
* dcd is the difference of those two delays, outa_dcd the duty error of outa alone. The data
* path runs from the DQ pad crossing vref to the crossing of the two slicer inputs (dm, dm_b).

vdd vdd 0 {vdd}

* dqs from a 50 ohm source, 150 mV about vdd/2, 100 ps edges
* low from the start (the operating point converges faster than with dqs at vref), 2 UI
* preamble, one cycle, then postamble and release
vdqs dqs_src 0 pwl(0 {vdd/2-0.15} 1.6n {vdd/2-0.15} 1.7n {vdd/2+0.15} 2.225n {vdd/2+0.15} 2.325n {vdd/2-0.15}
+ 3.5n {vdd/2-0.15} 3.6n {vdd/2})
rdqs dqs_src dqs 50

* dq with the same two edges, held low before and after so the ungated data amplifier
* never sits at vref
vdq dq_src 0 pwl(0 {vdd/2-0.15} 1.6n {vdd/2-0.15} 1.7n {vdd/2+0.15} 2.225n {vdd/2+0.15} 2.325n {vdd/2-0.15})
rdq dq_src dq 50

* vref divider with its source resistance
rvt vdd vref_div 2k
rvb vref_div 0 2k
rvs vref_div vref 100
cvref vref 0 2p
rvrs vref_div vref_rx 100
cvref_rx vref_rx 0 2p

* bias current from an ideal source, bench only
ibias vdd ibias 50u
ribias vdd ibias 1meg
ibias_dq vdd ibias_dq 50u
ribias_dq vdd ibias_dq 1meg

* read gate opens halfway through the preamble and closes in the postamble
vgate gate_src 0 pwl(0 0 1.0n 0 1.08n {vdd} 3.0n {vdd} 3.08n 0)
rgate gate_src gate 1k

* delay code
vc0 c0_src 0 0
vc1 c1_src 0 0
vc2 c2_src 0 0
vc3 c3_src 0 0
vc4 c4_src 0 0
vc5 c5_src 0 0
vc6 c6_src 0 0
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k
rc6 c6_src c6 1k

xrx dqs vref ibias gate dqs_o vdd 0 rxstrobe
xdly dqs_o c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd 0 dly

* data path as in the receive slice
xrxd dq vref_rx ibias_dq vdd dq_o vdd 0 rxstrobe
xmatch dq_o dm dm_b vdd 0 dlymatch
cw_dq_o dq_o 0 2f
cw_dm dm 0 6f
cw_dm_b dm_b 0 6f

* slicers on both paths; both deserialisers and the two rxdiv clock buffers on outb_b, gate-sized
xsr dm dm_b outa qr qr_b vdd 0 slicer
xsf dm dm_b outa_b qf qf_b vdd 0 slicer
xlbb outb_b lbb vdd 0 clkload_deser
xlbb2 outb_b lbb2 vdd 0 clkload_deser
xlbb3 outb_b lbb3 vdd 0 clkload_deser
xlbb4 outb_b lbb4 vdd 0 clkload_deser

* about 10 fF of flip-flop clock input
.subckt clkload_deser clk y vdd vss
xn y clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp y clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

.control
set num_threads=1
save vdd dqs dqs_o gate outa outa_b outb outb_b dq dm dm_b

* supply of this corner
op
let vh = v(vdd) / 2
set vsup = "$&v(vdd)"
set vhalf = "$&vh"
destroy all

* code 0 with gating: nothing may pass while gate is low or during the preamble
tran 5p 5n 0 10p
meas tran glitch_v max v(dqs_o) from=1.0n to=1.65n
meas tran stray_v max v(dqs_o) from=3.3n to=5n
meas tran ins_rise trig v(dqs) val=$vhalf td=1.5n rise=1 targ v(outa) val=$vhalf td=1.5n rise=1
meas tran ins_fall trig v(dqs) val=$vhalf td=2.1n fall=1 targ v(outa_b) val=$vhalf td=2.1n rise=1
meas tran outa_fall trig v(dqs) val=$vhalf td=2.1n fall=1 targ v(outa) val=$vhalf td=2.1n fall=1
meas tran boff trig v(outa) val=$vhalf rise=1 targ v(outb) val=$vhalf rise=1
meas tran boff_b trig v(outa_b) val=$vhalf rise=1 targ v(outb_b) val=$vhalf rise=1

* data path, DQ pad to the crossing of the slicer inputs
let dm_diff = v(dm) - v(dm_b)
meas tran dat_rise trig v(dq) val=$vhalf td=1.5n rise=1 targ dm_diff val=0 td=1.5n rise=1
meas tran dat_fall trig v(dq) val=$vhalf td=2.1n fall=1 targ dm_diff val=0 td=2.1n fall=1

let insertion_rise_ps = ins_rise * 1e12
let insertion_fall_ps = ins_fall * 1e12
let insertion_ps = max(ins_rise, ins_fall) * 1e12
let dcd_ps = abs(ins_fall - ins_rise) * 1e12
let outa_dcd_ps = abs(outa_fall - ins_rise) * 1e12
let outb_offset_ps = boff * 1e12
let outb_b_offset_ps = boff_b * 1e12
let glitch_mv = glitch_v * 1e3
let closed_mv = stray_v * 1e3
let data_rise_ps = dat_rise * 1e12
let data_fall_ps = dat_fall * 1e12
let data_delay_ps = max(dat_rise, dat_fall) * 1e12

* either data edge can come with either strobe edge
let early = min(dat_rise, dat_fall) - max(ins_rise, ins_fall)
let late = max(dat_rise, dat_fall) - min(ins_rise, ins_fall)
let path_mismatch_ps = max(abs(early), abs(late)) * 1e12
echo "insertion_rise_ps = $&insertion_rise_ps"
echo "insertion_fall_ps = $&insertion_fall_ps"
echo "insertion_ps = $&insertion_ps"
echo "dcd_ps = $&dcd_ps"
echo "data_rise_ps = $&data_rise_ps"
echo "data_fall_ps = $&data_fall_ps"
echo "data_delay_ps = $&data_delay_ps"
echo "path_mismatch_ps = $&path_mismatch_ps"
echo "outa_dcd_ps = $&outa_dcd_ps"
echo "outb_offset_ps = $&outb_offset_ps"
echo "outb_b_offset_ps = $&outb_b_offset_ps"
echo "gate_glitch_mv = $&glitch_mv"
echo "gate_closed_mv = $&closed_mv"
destroy all

* every code, one short transient each
* Steps are taken on the two sampling edges, outa rising and outa_b rising.
set step_max = -1e9
set step_min = 1e9
set dcd_max = 0
set tstop = 3.5e-9
set lost = 0
let code = 0
while code < 128
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  let b5 = floor(code / 32) % 2
  let b6 = floor(code / 64) % 2
  let v0 = b0 * $vsup
  let v1 = b1 * $vsup
  let v2 = b2 * $vsup
  let v3 = b3 * $vsup
  let v4 = b4 * $vsup
  let v5 = b5 * $vsup
  let v6 = b6 * $vsup
  set code_now = "$&code"
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  alter vc6 dc = $&v6
  * A 20 ps step limit moves each delay by a few ps but every step by under 1 ps against a
  * 10 ps limit, at about half the CPU time.
  tran 5p $tstop 0 20p
  let tr = -1
  let tf = -1
  meas tran tr trig v(dqs) val=$vhalf td=1.5n rise=1 targ v(outa) val=$vhalf td=1.5n rise=1
  meas tran tf trig v(dqs) val=$vhalf td=2.1n fall=1 targ v(outa_b) val=$vhalf td=2.1n rise=1
  if tr < 0 | tf < 0
    echo "no edge at code $code_now"
    set lost = 1
  end
  let dr = tr * 1e12
  let df = tf * 1e12
  let dcd = abs(df - dr)
  if dcd > $dcd_max
    set dcd_max = "$&dcd"
  end
  if $code_now > 0
    let up = max(dr - $dr_prev, df - $df_prev)
    let down = min(dr - $dr_prev, df - $df_prev)
    if up > $step_max
      set step_max = "$&up"
    end
    if down < $step_min
      set step_min = "$&down"
    end
  else
    set dr_first = "$&dr"
  end
  if $code_now % 8 = 0
    echo "delay_ps_code_$code_now = $&dr"
  end
  echo "code $code_now rise $&dr fall $&df"
  set dr_prev = "$&dr"
  set df_prev = "$&df"

  * run just past the outa_b edge of the next code
  let tnext = (2.6e3 + df + 250) * 1e-12
  set tstop = "$&tnext"
  destroy all
  let code = $code_now + 1
end

* a missing edge must fail the rows, not reuse the last good delay
if $lost = 1
  set step_max = 1e6
  set step_min = -1e6
  set dr_prev = $dr_first
end
let range = $dr_prev - $dr_first
let mean = range / 127
echo "delay_ps_code_127 = $dr_prev"
echo "step_max_ps = $step_max"
echo "step_min_ps = $step_min"
echo "range_ps = $&range"
echo "mean_step_ps = $&mean"
echo "dcd_max_ps = $dcd_max"
quit
.endc
.end
