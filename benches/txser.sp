Dobbit transmit serialiser, ckdiv, four ser2 and ser4 at 1.6 Gb/s

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock phases, first ck0 rise at 1.025 ns (50% point)
Vck0 ck0_src 0 PULSE(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Vck90 ck90_src 0 PULSE(0 {vdd} 1.625n 50p 50p 1.2n 2.5n)
Vck180 ck180_src 0 PULSE({vdd} 0 1n 50p 50p 1.2n 2.5n)
Vck270 ck270_src 0 PULSE({vdd} 0 1.625n 50p 50p 1.2n 2.5n)
Rck0 ck0_src ck0 50
Rck90 ck90_src ck90 50
Rck180 ck180_src ck180 50
Rck270 ck270_src ck270 50

* divider, started so that clk200 rises on the first ck0 rise
Xckdiv ck0 clk200 clk200_b vdd vss ckdiv
Cw_clk200 clk200 vss 30f   ; estimated wire load
Cw_clk200_b clk200_b vss 30f   ; estimated wire load
.ic v(xckdiv.slave)=0

* serialisers
Xser2_0 da0 db0 clk200 q0 vdd vss ser2
Xser2_1 da1 db1 clk200 q1 vdd vss ser2
Xser2_2 da2 db2 clk200 q2 vdd vss ser2
Xser2_3 da3 db3 clk200 q3 vdd vss ser2
Cw_q0 q0 vss 5f   ; estimated wire load
Cw_q1 q1 vss 5f   ; estimated wire load
Cw_q2 q2 vss 5f   ; estimated wire load
Cw_q3 q3 vss 5f   ; estimated wire load
Xser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss ser4

* din load, the d inputs of 12 drv_leg and the din input of bstlatch
Cdin_gates din vss 150f
Cw_din din vss 20f   ; estimated wire load

* PRBS7 words, one every 5 ns from the clk200 rise expected at 1.225 ns
* Lines of ser2 0 and 2 change 0.25 ns after that edge and lines of ser2 1 and 3 at 1.45 ns,
* so both ends of the 0.2 to 1.5 ns launch window are exercised.
Vda0 da0_src 0 PWL(0.000n 0 1.435n 0 1.515n {vdd} 6.435n {vdd} 6.515n 0 21.435n 0 21.515n {vdd} 26.435n {vdd} 26.515n 0 31.435n 0 31.515n {vdd} 41.435n {vdd} 41.515n 0 51.435n 0 51.515n {vdd} 66.435n {vdd} 66.515n 0 71.435n 0 71.515n {vdd} 76.435n {vdd} 76.515n 0 81.435n 0 81.515n {vdd} 86.435n {vdd} 86.515n 0)
Rda0 da0_src da0 1k
Vda1 da1_src 0 PWL(0.000n 0 2.635n 0 2.715n {vdd} 7.635n {vdd} 7.715n 0 17.635n 0 17.715n {vdd} 42.635n {vdd} 42.715n 0 47.635n 0 47.715n {vdd} 52.635n {vdd} 52.715n 0 72.635n 0 72.715n {vdd} 87.635n {vdd} 87.715n 0)
Rda1 da1_src da1 1k
Vda2 da2_src 0 PWL(0.000n {vdd} 6.435n {vdd} 6.515n 0 21.435n 0 21.515n {vdd} 26.435n {vdd} 26.515n 0 36.435n 0 36.515n {vdd} 41.435n {vdd} 41.515n 0 51.435n 0 51.515n {vdd} 61.435n {vdd} 61.515n 0 66.435n 0 66.515n {vdd} 76.435n {vdd} 76.515n 0 81.435n 0 81.515n {vdd} 86.435n {vdd} 86.515n 0)
Rda2 da2_src da2 1k
Vda3 da3_src 0 PWL(0.000n 0 2.635n 0 2.715n {vdd} 7.635n {vdd} 7.715n 0 12.635n 0 12.715n {vdd} 22.635n {vdd} 22.715n 0 27.635n 0 27.715n {vdd} 47.635n {vdd} 47.715n 0 52.635n 0 52.715n {vdd} 62.635n {vdd} 62.715n 0 77.635n 0 77.715n {vdd} 87.635n {vdd} 87.715n 0)
Rda3 da3_src da3 1k
Vdb0 db0_src 0 PWL(0.000n {vdd} 6.435n {vdd} 6.515n 0 11.435n 0 11.515n {vdd} 16.435n {vdd} 16.515n 0 26.435n 0 26.515n {vdd} 31.435n {vdd} 31.515n 0 36.435n 0 36.515n {vdd} 51.435n {vdd} 51.515n 0 56.435n 0 56.515n {vdd} 71.435n {vdd} 71.515n 0 81.435n 0 81.515n {vdd})
Rdb0 db0_src db0 1k
Vdb1 db1_src 0 PWL(0.000n 0 2.635n 0 2.715n {vdd} 12.635n {vdd} 12.715n 0 22.635n 0 22.715n {vdd} 27.635n {vdd} 27.715n 0 32.635n 0 32.715n {vdd} 37.635n {vdd} 37.715n 0 42.635n 0 42.715n {vdd} 47.635n {vdd} 47.715n 0 52.635n 0 52.715n {vdd} 87.635n {vdd} 87.715n 0)
Rdb1 db1_src db1 1k
Vdb2 db2_src 0 PWL(0.000n {vdd} 6.435n {vdd} 6.515n 0 36.435n 0 36.515n {vdd} 41.435n {vdd} 41.515n 0 66.435n 0 66.515n {vdd} 76.435n {vdd} 76.515n 0)
Rdb2 db2_src db2 1k
Vdb3 db3_src 0 PWL(0.000n 0 17.635n 0 17.715n {vdd} 22.635n {vdd} 22.715n 0 27.635n 0 27.715n {vdd} 32.635n {vdd} 32.715n 0 47.635n 0 47.715n {vdd} 67.635n {vdd} 67.715n 0 77.635n 0 77.715n {vdd} 82.635n {vdd} 82.715n 0)
Rdb3 db3_src db3 1k

.control
set num_threads=1
tran 1p 90n 0 4p

let vh = v(vdd)[0] / 2
let ui = 625p
let t0 = 1.025n
let words = 16
let nbits = 8 * words

* expected din, PRBS7 from an all-ones seed, bit j of word n is bit 8n+j
compose expect values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1

* clk200 edges and duty
let rise = vector(words) * 0
let fall = vector(words) * 0
let missing = 0
let w = 0
while w lt words
  let td = t0 + 5n * w - 1n
  let tr = -1
  meas tran tr when v(clk200)=$&vh rise=1 td=$&td
  let rise[w] = tr
  let td = t0 + 5n * w + 1.5n
  let tf = -1
  meas tran tf when v(clk200)=$&vh fall=1 td=$&td
  let fall[w] = tf
  if tr lt 0 or tf lt 0
    let missing = missing + 1
  end
  let w = w + 1
end
let high = fall[2,words-2] - rise[2,words-2]
let period = rise[3,words-1] - rise[2,words-2]
let duty = mean(high / period) * 100
let duty_low = vecmin(high / period) * 100
let duty_high = vecmax(high / period) * 100
if missing gt 0
  let duty = 0
end
let clk200_rise_ps = mean(rise[2,words-1] - t0 - 5n * vector(words-2) - 10n) / 1p
let clk200_fall_ps = mean(fall[2,words-1] - t0 - 5n * vector(words-2) - 12.5n) / 1p
echo "ckdiv_duty_pct = $&duty"
echo "ckdiv_duty_min_pct = $&duty_low"
echo "ckdiv_duty_max_pct = $&duty_high"
echo "ck0_to_clk200_rise_ps = $&clk200_rise_ps"
echo "ck0_to_clk200_fall_ps = $&clk200_fall_ps"

* A failed measure leaves the sentinel -1, counted in missing, which voids every figure below.

* ser2 clock to q, on every q edge: even steps are da after a clk200 fall,
* odd steps db after the next clk200 rise
let worst = 0
let edges = 0
let i = 0
foreach out q0 q1 q2 q3
  let m = 1
  while m lt 2 * words - 1
    let now = 8 * floor(m / 2) + 4 * (m - 2 * floor(m / 2)) + i
    let before = 8 * floor((m - 1) / 2) + 4 * (m - 1 - 2 * floor((m - 1) / 2)) + i
    if expect[now] ne expect[before]
      if m - 2 * floor(m / 2) = 0
        let edge = fall[m / 2]
      else
        let edge = rise[(m + 1) / 2]
      end
      let td = edge - 30p
      let tq = -1
      meas tran tq when v($out)=$&vh cross=1 td=$&td
      if tq lt 0
        let missing = missing + 1
      end
      let delay = tq - edge
      if delay gt worst
        let worst = delay
      end
      let edges = edges + 1
    end
    let m = m + 1
  end
  let i = i + 1
end
let ser2_ps = worst / 1p
if missing gt 0
  let ser2_ps = 1e6
end
echo "ser2_clk_to_q_ps = $&ser2_ps"
echo "ser2_edges = $&edges"

* din crossings against the 625 ps grid from the first ck0 rise
let deviation = vector(nbits) * 0
let crossings = 0
let k = 1
while k lt nbits
  if expect[k] ne expect[k - 1]
    let nominal = t0 + 5n + ui * k
    let td = nominal - 150p
    let tc = -1
    meas tran tc when v(din)=$&vh cross=1 td=$&td
    if tc lt 0
      let missing = missing + 1
    end
    let deviation[crossings] = tc - nominal
    let crossings = crossings + 1
  end
  let k = k + 1
end
let found = deviation[0,crossings-1]
let offset = mean(found)
let jitter = (vecmax(found) - vecmin(found)) / 1p
let offset_ps = offset / 1p
if missing gt 0
  let jitter = 1e6
end
echo "din_jitter_pp_ps = $&jitter"
echo "din_crossings = $&crossings"
echo "din_offset_ps = $&offset_ps"

* bits at slot centres
let errors = 0
let k = 0
while k lt nbits
  let centre = t0 + 5n + ui * k + offset + ui / 2
  meas tran level find v(din) at=$&centre
  let bit = level gt vh
  if bit ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
if missing gt 0
  let errors = nbits
end
echo "din_errors = $&errors"
echo "din_bits = $&nbits"

* latency, launching clk200 rise to the centre of the word's first bit
let first_centre = t0 + 5n * vector(words-2) + 15n + offset + ui / 2
let latency = mean(first_centre - rise[2,words-1]) / 1p
let latency_ck0 = (5n + offset + ui / 2) / 1p
echo "latency_ps = $&latency"
echo "latency_from_ck0_ps = $&latency_ck0"

* din edges, 10 to 90 percent
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
meas tran din_rise trig v(din) val=$&low_level rise=10 targ v(din) val=$&high_level rise=10
meas tran din_fall trig v(din) val=$&high_level fall=10 targ v(din) val=$&low_level fall=10
let din_rise_ps = din_rise / 1p
let din_fall_ps = din_fall / 1p
echo "din_rise_ps = $&din_rise_ps"
echo "din_fall_ps = $&din_fall_ps"
echo "missing_measures = $&missing"
.endc

.end
