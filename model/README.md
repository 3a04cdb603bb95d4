# Link model

`dobbit_model` is a bit-by-bit simulator of the lane around the Verilated logic (`rtl/dobbit_phy.sv`).
Every analog block is an equation on figures measured from its transistors at one corner, which
`model/measure_blocks.py` writes to `params.txt`. The logic runs its own calibration and training
through its registers, as it would on the chip, and then the model sends a long PRBS7 and counts the
latency.

```
make -C model            # build/model/dobbit_model, dobbit_byte_model and the four test programs
make -C model test       # test_model, test_link, test_byte and test_preamble end with "N passed, M failed"
build/model/dobbit_model --params tests/cases/params_tt_25c_1v80.txt --out build/model/tt
python3 model/plot_model.py build/model/tt --out doc/plots --label "model, tt_25c_1v80"
```

As the sign-off bench `model`, `lane/run_lane.py --model-only` measures the blocks at the corner
with `measure_blocks.py` into the run folder and runs `dobbit_model` on them with the corner's rzq.
As the bench `lane` the same script goes on to the transistor lane with the codes found. When the
model does not train, either bench stops with the step that failed and simulates no further deck.

## Time and clocks

Time is kept in picoseconds as a double, and the model jumps from event to event. The 400 MHz
phases change every UI (ck0 rises at 0, 2500, 5000 ps and so on, ck90 625 ps later), clk200 toggles
on every ck0 rising edge plus the ckdiv delay (`ckdiv_delay_ps` if the parameter file has it,
otherwise 0), and wclk runs at 100 MHz from a fixed phase (1300 ps by default). Everything else is
an event: strobe crossings, the slicer clocks, clk4, clk4d, the deserialiser outputs, the
calibration comparator and the relring output. The logic is evaluated once per time step, with
all the inputs of that step applied together.

## Transmit

At every clk200 rising edge the model reads `d[7:0]` and `dqs_d[7:0]`. Bit k of the word
starts at the near pad at

    t_k = t(ck0 edge) + tx_latency_ps + k UI

`oe`, `en` and `dqs_oe` go straight to the legs and take effect 300 ps after they change, whichever
clock edge moves them. The logic registers all three on clk200_b, half a period after the first
byte and one and a half periods after the last, so the strobe is driven low for about 4 UI before
its first edge.

The driver is a Thevenin source. Its impedance comes from the trim codes through the leg table:
one leg's conductance is interpolated linearly in code between the measured codes (the legs are
binary-weighted), the main driver is four legs in parallel, and with k boost pairs on it is
`4 + 2k` legs. With the line matched at Z0 = 50 ohm and terminated to vdd/2, a source of impedance R
launches

    u = +-(vdd/2) Z0 / (Z0 + R)

For a boosted source Rb this is `(Z0 + Rm) / (Z0 + Rb)` times what the main source Rm launches, so
the boost is an overshoot of the source by that factor. It starts with every data edge while `en`
is high and at least one pair is enabled, and lasts `boost_width_ps` at the release code. A
release code measured as -1 (no release seen) holds the boost until the next edge. A repeated bit
is no edge and gets no boost.

The far-pad waveform is the superposition of the measured write step response `write_step_far`
(sample 0 at the 50% point of its 50 ohm, 10 ps source ramp):

    v_far(t) = vdd/2 + sum_k du_k 2 g(t - t_k)

where du_k is the change of the launched wave at edge k, the factor 2 undoes the half that a 50 ohm
source launches, and g is the step response convolved with a linear ramp of `drv_rise_ps / 0.6`
(or `drv_fall_ps / 0.6`), because a linear ramp has 60% of its length between 20 and 80%.
Reflections from the far end back into the driver are left out, since the DRAM end is matched and
only its pad capacitance reflects.

### Bench DRAM on writes

The DRAM waits for a strobe preamble of at least 2 UI low with the strobe driven, then takes the
next 64 bits, starting at the first rising strobe edge. Each bit is sampled at vdd/2, 0.5 UI after
its own strobe crossing at the far pad, and a strobe that does not toggle keeps its last crossing
plus one UI. A burst that follows directly without a preamble is taken too. The last complete
burst is the DRAM's memory, and every read returns it. The model keeps the shortest preamble the
DRAM saw, from the later of the strobe driver's enable and the end of its last high bit to the
first rising strobe bit, over every burst that did not follow straight on from another.

### Strobe crossings

Both strobe receivers, the DRAM's on writes and the controller's strobe amplifier on reads, are
continuous-time comparators against vdd/2, so the model looks for the strobe's crossings on the
pad waveform itself. Each strobe bit is searched half a UI either side of where a steadily toggling
strobe would cross, which the model finds once at start-up by sending 32 toggles through the
measured step response (`toggle_cross_delay`). A lossy line crosses well before its step response
reaches half its final value: on the specification's channel the toggling read strobe crosses
170 to 290 ps before the read step's 50% point, and at 12 dB the first falling edge after the
preamble crossed 325 ps before it. A search centred on the 50% point therefore lost that edge and
the rising one before it, so every read came two bits short and training failed at its gate step.

The window is scanned on a 25 ps grid and every crossing found is refined. On reads the windows of
successive strobe bits join up and every crossing becomes an edge of the amplifier's output,
including a glitch. A crossing is tied to the strobe bit whose direction it has, or to the bit
before if that one found none (a late edge), and otherwise to no bit. A pulse that never crosses
vdd/2 gives no edge, so a first pulse that is lost through loss is lost in the model too. The DRAM
takes the first crossing of the expected direction in each bit's window.

## Receive

`rd_cmd` seen at a wclk rising edge W0 makes the DRAM send its first read bit at W0 plus the read
delay (20 ns by default, set per case). It drives 34 ohm with a 2 UI low preamble, a strobe that is
high in even bits and edge-aligned with the data, and a 1 UI low postamble, then lets go. Both
pads at the controller are the superposition of `read_step_near`, which already holds the DRAM's
80 ps edges and the controller's 100 ohm to each rail.

The strobe amplifier output is high when the gate is high and the DQS pad is above vdd/2 (an
undriven strobe, which sits at vdd/2, reads low). Each edge of it clocks a slicer after the strobe
path delay `dly(c)`, taken from the delay table: linear between the measured codes, and every
measured point as it is, so a backward step of the table stays in the model. The slicer compares
the DQ pad at `t_strobe + dly(c) - rx_data_delay_ps` with `vref_rx(v)` plus 2 mV rms of Gaussian
noise (fixed seed). Its decision reaches deser4 when outb (or outb_b) rises, `outb_delay_ps`
later; a decision that is not ready by then (clock to q plus setup) is counted as a race and the
older decision is shifted in.

rxdiv is a 2-bit counter on outb_b, held at zero while `rxen` is low, whose output is high for the
fourth of every four edges, which is what `cells/rxdiv.spice` does. clk4 follows `clk4_delay_ps`
after the outb_b edge, and clk4d `clk4d_delay_ps` after clk4. Each deser4 shifts on its own clock
and loads `q0..q3` (oldest first) at an edge where clk4 is high. The rise deserialiser loads 1 UI
and the fall deserialiser 2 UI after the outb_b edge that raised clk4, and `rq`/`fq` reach the logic
`deser_clk_to_q_ps` after the clk4 edge (as it is measured), never before their own load edge.
clk4d must come after that, and the model prints the difference as `clk4d_margin_ps`.

## Calibration

The comparator node for `zq_sel = 0` is the replica pull-up into rzq,
`vdd rzq / (rzq + Rpu(zp))`, and for `zq_sel = 1` the midpoint of a pull-up at `zp` and a
pull-down at `zn`, `vdd Rpd(zn) / (Rpu(zp) + Rpd(zn))`. Both are compared with vdd/2. An offset, if
set, belongs to the comparator's own inputs, so `zq_swap` turns its sign against the node. Each
rising `zq_clk` makes one decision, which appears on `zq_q`/`zq_qb` after the slicer's clock to q.
Without rzq the node sits at vdd. relring is a square wave of `relring_period_ps` while
`relring_en` is high.

## Program

`dobbit_model --params FILE --out DIR` resets the logic, writes CTRL (start training, boost on) and
waits for STATUS done. It then writes the lane's burst (PRBS7 bits 0 to 63 from seed 0x7F) at the
trained codes and reads it back, runs the long PRBS7 as write bursts each followed by its read-back,
and finally retrains a fresh link at further arrival phases: the read delay steps across one wclk
period and the wclk phase across one clk200 period.

A link that did not train has no figures. When training fails, the program prints
`training_ok = 0` and `training failed:` with the step that failed (for example
`step 3 (read gate) found no working point`), then a line `not measured: NAME (reason)` for every
figure of a trained link: the driver impedance, the boost width, the latencies, the long-run
counts, the error-rate estimates, the write eye, the gate edges, the slicer races and the bus
collisions. It runs no long PRBS7, writes no `trained.txt`, and exits with status 3, so the
sign-off rows of those figures fail as missing and the lane bench stops before its deck. A fresh
link that fails to train at another arrival phase also ends in status 3, with the latency not
measured and the other figures of the trained link printed. When bursts of the long run never
complete, their 64 read bits count as errors (`long_incomplete_bursts`) and the latency is not
measured. A trained link that does not carry the lane's burst leaves the write eye and the gate
edges unmeasured, writes no `trained.txt` and exits with status 4. A bad parameter file or a
write eye that cannot be measured ends in status 1, and a bad command line in 2. Every run
removes the result files of an earlier run in the same folder first.

| option | default | meaning |
|---|---|---|
| `--bits N` | 1000000 | bits in the long run (writes and reads together) |
| `--rzq OHM` | 200 | calibration resistor, 0 for none |
| `--read-delay PS` | 20000 | W0 to the first read bit at the DRAM pad |
| `--phases N` | 8 | arrival phases tried for the latency |
| `--wclk-phase PS` | 1300 | first wclk rising edge |
| `--seed N` | 1 | noise seed |
| `--set NAME=VALUE` | | adds or replaces a parameter, printed as not measured (for a figure the file lacks) |

| printed | meaning |
|---|---|
| `latency_wclk` | worst write latency plus worst read latency over the phases tried |
| `write_latency_wclk` | W0 (the edge that takes wr_req) to the centre of bit 0 at the near pad |
| `read_latency_wclk` | centre of bit 0 at the controller pad to the wclk edge that registers word 0 with rdata_valid |
| `long_errors`, `long_bits` | wrong bits in the long run (at the DRAM and in rdata) and bits sent both ways |
| `ber_log10` | error-rate estimate, see below |
| `model_write_eye_mv`, `model_write_eye_ui`, `model_write_eye_errors` | far-pad eye of the lane's burst at the trained codes, measured by `libmeas` as the lane bench measures it |
| `gate_open_ps`, `gate_close_ps` | gate edges relative to the first read bit at the controller pad |
| `outb_margin_ps`, `clk4d_margin_ps`, `slicer_races` | receive timing checks |
| `bus_collisions` | times the controller drove DQ while a read answer was at its pad, in the long run |
| `write_preamble_ui` | shortest strobe preamble at the bench DRAM over every write of the run (training included), left out when no burst was written |
| `bits_per_cpu_s` | speed of the long run |

Files in DIR: `trained.txt` (codes for the lane and its predicted timing), `model_figures.txt` (the
figures above, as printed), `write_burst.txt` (the far-pad waveform of the lane's burst in wrdata
format), `training_trace.csv` (codes, and the wrong bits of every read, through training),
`margin_scan.csv` (worst margin and error probability against sampling phase across the UI) and
`vref_scan.csv` (the same against a threshold offset at the trained phase). `plot_model.py` draws
`model_training.png`, `model_margins.png` and `bathtub.png` from them.

## Error-rate estimate

The estimate is a statistical eye. For every bit of the long run the model records its margin m
against sampling offset tau, the noiseless level less the threshold (vdd/2 at the DRAM, `vref_rx`
at the slicer), signed so that positive is right. The scan runs from -0.5 UI - 8 sigma_t to
+0.5 UI + 8 sigma_t in 5 ps steps, linear in between. The bit's error probability is the
integral over Gaussian timing jitter of the probability that Gaussian noise crosses the margin:

    p = sum over tau of w(tau) Q(m(tau) / sigma_v)

with w the Gaussian of sigma_t. `stat_eye_log10` in `src/stateye.cpp` does the sum in cells of
sigma_t / 16, with the mass of each cell exact and Q at its centre, in the log domain. Cells that
cannot add 1e-8 of the sum are skipped. Jitter beyond either end of the scan counts as an error,
and a scan must reach 6 sigma_t either side of the sampling point, which at 10 ps puts at most
2e-9 beyond it. With our scan the jitter beyond is 39 sigma away.

| assumption | value |
|---|---|
| noise at the DRAM's receiver and at the slicer, Gaussian (sigma_v) | 2 mV rms |
| jitter of the clock that launches DQ and its strobe | 10 ps rms, common to both |
| jitter of the sampling side's strobe path, Gaussian (sigma_t) | 10 ps rms |

DQ and its strobe leave on the same clock edge in both directions. In a write the controller's
serialiser launches both from one clk200 edge, and in a read the DRAM launches both together. The
launch jitter therefore moves the data and the strobe that samples it alike, and it drops out of
their relative timing. What is left is the sampling side's own strobe path: the DRAM's strobe
receiver and its delay to the sampling point in a write, and the strobe amplifier and the
delay line in a read. That is sigma_t = 10 ps rms. Random jitter of the data paths themselves
after the shared clock is left out.

`ber_write_log10` and `ber_read_log10` are the log of the mean of p over every write and every
read bit, and `ber_log10` that of their mean. The first 127 bursts of the long run (one from every
start point of the PRBS7) keep their scans for the bathtubs, which move the sampling point across
the UI in 12.5 ps steps and the threshold over +-200 mV in 10 mV steps. This is an estimate from
the model's waveforms, not a count.

## What the model leaves out

- Reflections from the far end back into the driver, and the driver legs' nonlinearity (the
  impedance is the one at a pad at vdd/2).
- The delay between the main edge and the boost turning on: the boost starts with the main
  edge's pad crossing and lasts the measured width.
- Writes and reads use two separate superpositions, one for each direction, so a write and a read
  on the wire at the same time would not disturb each other. The model counts such overlaps at
  the controller pad as `bus_collisions` instead.
- Strobe duty distortion: the falling strobe edge takes the same delay as the rising one.
- Random jitter and noise other than the 2 mV at the slicers. Jitter enters only the error-rate
  estimate, and only as the sampling strobe's 10 ps rms against its data.

## Tests

`test_model` checks the equations alone: a step through a known RC (63% at one time constant, the
crossing at tau ln 2, a ramp into the RC against its closed form), a boosted edge against
`(Z0 + Rm) / (Z0 + Rb)`, the delay table with a backward step, the leg interpolation, the
comparator and its offset sense, and parameter files with a missing, garbled or malformed entry,
each of which must fail. `test_link` runs the Verilated logic on a made-up channel (a 1 ns line
behind a 40 ps RC): training, a burst written and read back, the write launch against the ck0
grid, the read arrival against the round-trip delay, a write driven into a read answer (one
collision), a missing resistor and a comparator offset. `test_preamble` checks the preamble watch
on known strobe slots (4 UI from the enable, 2 UI from the end of a high bit, none when the driver
comes on with the first edge, the shorter of two bursts in both orders, a seamless burst left out),
then trains the single bit and writes a byte burst at the DQS write codes 0 and 63 on the tt, ss
and ff parameter files in `tests/cases`, each of which must give at least 2 UI, and refuses a
missing parameter file.

The statistical eye has its own known answers in `test_model`, each against Q from `erfc`: a flat
margin of 10 mV gives Q(m / sigma_v), also at twice the noise and with the margin shifted; a linear
edge m0 + s tau gives Q(m0 / sqrt(sigma_v^2 + s^2 sigma_t^2)), also at twice the jitter and sampled
10 ps late on a rising and on a falling edge; a step from +100 mV to -100 mV with almost no noise,
3 or 6 sigma_t after the sampling point or 5 sigma_t before it, gives Q(d / sigma_t); and a scan
of exactly +-6 sigma_t over a wide-open eye gives 2 Q(6), the jitter beyond it. An empty scan,
margins and offsets of different lengths, a NaN, offsets out of order, a sigma that is negative,
zero or NaN, and a scan that does not reach 6 sigma_t either side of the sampling point must each
fail. `test_link` checks that every bit of a burst gets its term and its scan, and the bathtub
points: the worst margin and the mean probability of two bits in both orders, and the sense of a
threshold offset. `tests/test_untrained.py` feeds both programs the tt parameter file with a read
step response of zeros, so no strobe reaches the controller and the read gate step fails. It
checks status 3, the failed step, a `not measured:` line and no number for every figure of a
trained link, and that an earlier `trained.txt` is gone.

The strobe crossings have known answers in `test_model` as well. Through an RC of 400 ps a
strobe toggling every UI crosses tau ln(1 + tanh(UI / 2 tau)) = 201 ps after each edge, not at
the step's 277 ps, and rising and falling edges on pure delays of 100 and 150 ps keep their own
delays. A channel that passes nothing, or one that never comes back across the rest level, gives no
delay. On a line of pure delay every strobe edge is found once at its time with its own bit, an
edge 0.6 UI late keeps its bit in the next window, a missing pulse leaves its two bits out and the
next edge keeps its own, and a 100 ps glitch inside a window is passed on with no bit.

## Channels off the specification's

`chan/fit.py` takes `--loss-db` (the route's loss at 800 MHz, split 6 to 4 between skin and
dielectric as in the specification's channel) and `--shunt-pf` with `--shunt-ps` (a capacitor to
ground on the T line, that many ps of flight before the DRAM pad). A variant must be written to
`--out`, so `chan/channel.spice` stays the specification's. `make cases-channel`
(`model/channel_cases.py`) runs the channel deck of `measure_blocks.py` on two variants and writes
`tests/cases/params_CASE_CORNER.txt` with those step responses and every other figure of
`tests/cases/params_CORNER.txt`. The channel deck holds no devices, so one run serves every
corner. The boost width and the energies were measured on the specification's channel, which at
12 dB moves the boost width by 1% at tt (a `signoff sim` of the model bench with every block
measured on the 12 dB channel gave a write eye of 265.3 mV against the case's 263.2 mV, with the
same codes).

| case | channel |
|---|---|
| `loss12` | `--loss-db 12`, 2 dB more than the specification's |
| `cap1p` | the specification's route with 1 pF 120 ps before the DRAM pad (`--shunt-pf 1 --shunt-ps 120`) |

`tests/test_channel_cases.py` trains on each of the six files and runs 1,000,064 PRBS7 bits, which
must all be right (`make test`). A case that fails stays in and is listed in
`tests/cases/channel_misses.txt`, so the test reports it as an expected failure.

The figures below come from `dobbit_model` (link model, block figures from the schematic) on the
files of commit 9b57bec, as the test runs it. Every case trained with no time-out, and none had an
error in its 1,000,064 bits. Before the strobe crossings were searched about the toggling strobe,
the 12 dB case failed at its gate step at all three corners and the 1 pF case trained.

| case, corner | pull-up, pull-down | release | delay | Vref | gate | write eye (mV) | read margin (mV) | error-rate estimate |
|---|---|---|---|---|---|---|---|---|
| loss12, tt_25c_1v80 | 31, 29 | 0 | 39 | 16 | 13 | 263.2 | 69.4 | -7.01 |
| loss12, ss_125c_1v71 | 43, 46 | 0 | 28 | 16 | 13 | 275.9 | 66.1 | -12.90 |
| loss12, ff_m40c_1v89 | 20, 13 | 1 | 50 | 16 | 13 | 269.6 | 72.2 | -8.75 |
| cap1p, tt_25c_1v80 | 31, 29 | 0 | 37 | 16 | 13 | 365.8 | 130.0 | -32.60 |
| cap1p, ss_125c_1v71 | 43, 46 | 0 | 27 | 15 | 13 | 391.0 | 108.8 | -45.37 |
| cap1p, ff_m40c_1v89 | 20, 13 | 1 | 48 | 16 | 13 | 400.4 | 141.7 | -36.01 |

The write eye is the far-pad eye of the lane's burst, and the read margin the worst noiseless
margin at the slicer at the trained sampling point over the long run's first 127 bursts. At 12 dB
the write eye falls below the specification's 300 mV at every corner, and the write error-rate
estimate of tt and ff misses the -12 stretch, so the link trains and runs on that channel but does
not meet the specification there (see the loss margin in the datasheet).

The transistor lane agrees. `make lane-loss12` on commit 9b57bec (`signoff sim` of the lane bench
at tt_25c_1v80 with every block measured on the 12 dB channel, schematic with the drawn monitor and
latch extracted) trained to the same codes and carried its 128 bits without an error. Its write
eye was 268 mV and 0.698 UI, 1.02% from the model's, and its read eye at the trained sampling
point 183.2 mV and 0.498 UI. The strobe amplifier therefore takes the short first pulse after the
preamble (117 mV above vdd/2 for 0.71 UI at the pad, against 174 mV and 0.80 UI at 10 dB).

## Byte lane

`dobbit_byte_model` runs the byte lane of `rtl/dobbit_byte.sv`: eight DQ bits on one DQS, each with
its own board skew. Calibration, the read gate, the strobe delay and Vref are shared, and the logic
trains them exactly as the single bit does, judged on DQ0 alone. It then trains one read deskew
code a bit, so that every bit's read eye sits on the shared strobe, and one write deskew code a bit
and a DQS write code, so that every bit's write eye at the DRAM is centred on the DRAM's strobe.

```
build/model/dobbit_byte_model --params tests/cases/params_tt_25c_1v80.txt --out build/model/byte_tt
build/model/dobbit_byte_model --params tests/cases/params_tt_25c_1v80.txt --out build/model/byte_dq5 --skew 5=-400
```

### Skews and the deskew stage

A board skew is the DQ trace's delay less the DQS trace's, the same for writes and reads. The
model's byte set-up (`ByteSetup` in `src/byte_link.hpp`) holds these skews, typed in once:

| bit | DQ0 | DQ1 | DQ2 | DQ3 | DQ4 | DQ5 | DQ6 | DQ7 |
|---|---|---|---|---|---|---|---|---|
| board skew (ps) | +10 | -95 | +60 | -40 | +100 | -70 | +25 | -15 |

The deskew stage sits in each DQ bit's receive path between its pad and its slicer. It is an
analog stage that is not built as transistors yet, so the model takes it as an added delay of
code x 6.25 ps, codes 0 to 63 (0 to 393.75 ps), with its code-0 delay matched in the strobe path
in the way `dlymatch` matches the data amplifier. Bit k is sampled at

    t_strobe + dly(c) - rx_data_delay_ps - deskew(code_k) - skew_k

on its own near-pad line, and the bench DRAM reads bit k's far-pad line `skew_k` earlier than
the strobe crossing it samples on.

The write deskew stage sits in front of each pad's driver, one on every DQ bit and one on DQS, and
delays the driver's data, `oe` and `en` together. It is not built as transistors either, so the
model takes it as code x 6.25 ps, codes 0 to 63 (0 to 393.75 ps), with the same code-0 delay on
every pad. Bit k then reaches the DRAM

    arrival_k = skew_k + wdeskew(wcode_k) - wdeskew(dqs_code)

after the strobe that samples it would have it with no skew and all codes 0.

### Deskew training

With the strobe centred on DQ0, the logic sweeps all deskew codes together from 0 upward. Adding
delay to a bit moves its eye later, so the strobe walks back across the eye, and each bit notes
the first code of a run of four fails after a run of four passes. That is the code at which its
left edge reaches the strobe. Every bit is then set to its edge code less the smallest edge code,
which lines the left edges up (the latest bit gets code 0), and the strobe delay is swept once more
with all bits judged together and set to the centre of the common eye. For example, at tt DQ4
(+100 ps) reaches its edge first and keeps code 0, and DQ1 (-95 ps) takes code 32, that is
200 ps, which brings it to within 4 ps of DQ4.

A bit whose edge is not found by code 63, or within the step's cycle limit, gets its flag in
DESKEW_TIMEOUT, keeps code 0 and is left out of the common eye, and STATUS shows a training
time-out. A bit can be taken out as long as the strobe sits after its left edge at code 0 and
reaches that edge within the 64 codes. With a read eye of about 420 ps at the slicer, that is from
about 160 ps before DQ0 to about 185 ps after it.

### Write deskew training

Once the read deskew has found a common eye, the logic (`rtl/write_deskew_train.sv`) trains the
writes over the now trained read path. At each point it sets every bit to the same write code,
writes four bursts to the DRAM, reads each back and judges every bit on its own. The sweep runs
over the bits' position against the DRAM's strobe, write code less DQS code, from -63 to +63
codes. The DQS code is held at 63 while the bit codes rise from 0 to 63, then at 0 while they rise
from 1 to 63. Each bit notes both edges of its write eye (a run of four fails, then four passes,
then four fails) and is set to the middle of its eye. The DQS code is then the smallest that lets
every bit reach its middle, so the bit that needs the least delay gets write code 0.

The four bursts matter because the first strobe edge of a burst follows the preamble, and in the
model the first two bits of a burst see the narrowest eye at the DRAM. Which way they fail
depends on their own order and on the last bit of the burst before, which the driver holds while
it turns on. The bursts are a 64-bit stretch of PRBS7 that starts 1, 0 and ends 0 (A), and the
same with its first two bits swapped (C), sent as A, ~A, ~C and C. That way bits 0 and 1 meet 10
and 01 after a 0 and after a 1 at every point. With one pattern and its inverse alone, the trainer
sees a wider eye than PRBS7 does and centres the bits off its middle.

A bit that reads could not train (its DESKEW_TIMEOUT flag) cannot be judged, so it is left out.
A bit without both edges by the end of the sweep, or within the step's cycle limit, gets its flag
in WDESKEW_TIMEOUT and is set to the DQS code, which keeps its untrained timing, and STATUS shows a
training time-out. The sweep covers the untrained position +-393.75 ps, so a bit whose writes
work untrained always finds both edges of an eye narrower than that. A bit is only flagged when
its reads failed or its writes failed untrained, and then its read training was flagged too.
Every training starts both deskews from code 0, as after reset, so that the steps judged on DQ0
alone do not centre the strobe on DQ0's old read code.
With no bit trained, WDESKEW_FAILED bit 0 is set and every write code goes back to 0. A middle
that lies more than 63 codes above the earliest bit's is clamped to 63 and sets bit 1.

At tt the eye at the DRAM is not symmetric. Its voltage margin peaks about 10 ps after the
untrained sampling point, while the middle between its edges lies about 25 ps after it, where
the eye closes more slowly. The trainer centres in time, as a DDR3 controller does, so a bit that
sat near the voltage peak loses some margin in mV (DQ0 at tt, see below), while its error-rate
estimate, which weighs the slope against the clock jitter, still improves.

### Registers above the single bit's

The byte's register address has six bits. Addresses 0 to 9 are the single bit's, with ERRCNT
holding the sum of the eight checkers' counts and STATUS showing done only once both deskews are
through.

| address | name | access | contents |
|---|---|---|---|
| 10 | DESKEW_TIMEOUT | read | one read deskew time-out flag a bit, DQ0 in bit 0 |
| 11 | DESKEW_FAILED | read | bit 0: the strobe found no common eye after the deskew |
| 12 | WDESKEW_TIMEOUT | read | one write deskew time-out flag a bit, DQ0 in bit 0 |
| 13 | WDESKEW_FAILED | read | bit 0: no bit found its write eye; bit 1: a middle was clamped to code 63 |
| 14 | WDQS | read, write | DQS write code, 6 bits |
| 16 to 23 | DESKEW0 to DESKEW7 | read, write | read deskew code of each bit, 6 bits |
| 24 to 31 | ERRCNT0 to ERRCNT7 | read | PRBS errors of each bit's checker |
| 32 to 39 | WDESKEW0 to WDESKEW7 | read, write | write deskew code of each bit, 6 bits |

Addresses 15 and 40 to 63 read 0. The write codes reach the stages as the other codes do, as
shadow copies taken on a take edge with nothing in flight.

### Long run and figures

After training the program writes and reads back bursts of PRBS7 on all eight bits, each bit
starting 17 bits further into the sequence than the one before. The default run is 7814 bursts,
1,000,064 bits a bit (writes and reads together) and 8,000,512 in all. Per bit it prints the
skew, the read deskew code and delay, the residual skew, the time-out flag, the same three for the
write deskew, the write and read errors, the bits, the worst noiseless margin at the DRAM and at
the slicer, and a linear error-rate estimate, Q(m / sigma) with sigma^2 = sigma_v^2 +
(dv/dt)^2 (14.1 ps)^2 at each bit's sampling point. That is the single bit's earlier estimate, not
its statistical eye. The residual skew of a bit is
its arrival at the slicer (`skew_k + deskew(code_k)`) less the mean over the bits that trained,
and `byte_residual_skew_ps` is the spread of those arrivals. The write residual is the same for
`arrival_k` at the DRAM, with its spread in `byte_write_residual_skew_ps`. The figures also go to
`DIR/byte_figures.txt`, with each bit's worst write and read margin.

When a shared step fails (calibration, read gate, strobe delay, Vref, no common eye after the
deskew, or no bit's write eye), no bit is trained. The program then prints `training failed` with
the step, `byte_training_ok = 0` and a `not measured:` line for every other figure of the byte and
of each bit, and exits with status 3. A bit flagged alone in DESKEW_TIMEOUT or WDESKEW_TIMEOUT
leaves the others trained. Its own figures (other than its skew) are printed as not measured, the
byte's margins, errors, bits and worst estimate cover the bits that trained both ways, and the
program exits with status 3 after the long run.

| option | default | meaning |
|---|---|---|
| `--bits-per-bit N` | 1000000 | bits of each DQ in the long run, writes and reads together |
| `--skew BIT=PS` | | replaces one bit's board skew |
| `--write-deskew on\|off` | on | off puts every write code and the DQS code back to 0 after training |
| `--rzq`, `--read-delay`, `--wclk-phase`, `--seed` | | as for `dobbit_model` |

The figures below are from `dobbit_byte_model` (model) on `tests/cases/params_*.txt` at its
default 200 ohm zq resistor, 1,000,064 bits a bit, on the logic of commits 086db05 and 0571c83 (the same figures). Training
closed with no time-out at every corner, and the long run had no error in 8,000,512 bits, in
15 to 20 CPU s with the machine shared, of which training took 2.3 to 4.3 s. The DQS driver
turns on about 4 UI before the first strobe edge. `--write-deskew off` gives the untrained write
margins, the same as the byte had without write deskew.

| corner | read codes DQ0 to DQ7 | write codes DQ0 to DQ7 | DQS code |
|---|---|---|---|
| tt_25c_1v80 | 15 32 7 22 0 27 12 18 | 14 31 6 22 0 27 12 18 | 10 |
| ss_125c_1v71 | 15 32 6 23 0 27 11 19 | 14 31 6 22 0 27 12 18 | 12 |
| ff_m40c_1v89 | 14 32 8 24 0 28 12 20 | 14 31 6 22 0 27 12 18 | 10 |

| worst write margin at the DRAM (mV) | DQ0 | DQ1 | DQ2 | DQ3 | DQ4 | DQ5 | DQ6 | DQ7 |
|---|---|---|---|---|---|---|---|---|
| tt, write codes 0 | 152.5 | 27.9 | 124.9 | 98.5 | 92.4 | 60.8 | 149.0 | 127.4 |
| tt, trained | 142.5 | 141.7 | 142.5 | 142.5 | 140.9 | 141.7 | 140.9 | 142.5 |
| ss, write codes 0 | 152.2 | 56.5 | 117.0 | 124.0 | 85.3 | 88.1 | 142.2 | 150.3 |
| ss, trained | 143.9 | 143.0 | 143.9 | 143.9 | 142.2 | 143.0 | 142.2 | 143.9 |
| ff, write codes 0 | 170.8 | 39.3 | 134.6 | 115.2 | 99.9 | 74.7 | 160.8 | 146.1 |
| ff, trained | 153.7 | 152.8 | 153.7 | 153.7 | 151.9 | 152.8 | 151.9 | 153.7 |

The worst bit's write margin goes from 27.9 to 140.9 mV at tt, and DQ1's error-rate estimate
from 10^-3.9 to 10^-50.8 (the byte's own estimate, see above). DQ0, DQ6 and, at ss, DQ7, which
sat near the voltage peak of the lopsided eye, lose up to 17 mV or keep their margin, which is
why the logic bench lists the byte write deskew cases as misses. Read margins are unchanged by
the write deskew, the worst being 123.9 mV (DQ1) at tt. With DQ5 at -400 ps (`--skew 5=-400`), DQ5 is flagged in both
DESKEW_TIMEOUT and WDESKEW_TIMEOUT at every corner, and the other seven bits train to the same
codes as above and carry no error.

### Tests

`test_byte` runs on the made-up channel of `test_link`: the deskew step and its code range, a board
skew beyond 1 ns or not a number refused, a bit one UI late on the board, which the DRAM and the
slicers both take one bit behind the rest (and which training flags alone), and two bits 40 ps
either side of the rest in both orders, where the later bit keeps code 0, the rest take 40 ps and
the earlier one 80 ps, for reads and for writes. A write code of 63 on one bit makes the DRAM take
that bit one UI early and a DQS code of 63 takes every other bit one UI late, which checks the
sign of both write stages and their registers. A second training lands within a code of the
first, because a training starts both deskews from code 0. The logic bench adds ten byte cases: training
with the set-up's skews at tt, ss and ff (every read code within two of the code that lines its
bit up with DQ4, and random bursts right on every bit), the same with the write deskew judged
(PRBS7 right on every bit, no write flag, and every bit's worst write margin above its margin at
write codes 0), DQ5 400 ps early and DQ2 350 ps late at tt (only that bit flagged for reads and
writes, the rest right), nine read arrivals over 5 ns, and a PRBS error caught by its own bit's
checker. The write cases fail on DQ0 and DQ6 (and DQ7 at ff), for the reason given under write
deskew training. They stay in the bench as listed misses: `tests/cases/logic_misses.txt` names
them, the bench prints them as `MISS` and counts them in `listed_misses` instead of `failures`,
and a listed case that passes again is printed as such. Without that file the bench stops. `rtl/tb/deskew_train_tb.sv` and `rtl/tb/write_deskew_train_tb.sv` (in
`make -C rtl test`) run each trainer alone against a byte whose eyes are given as formulas, and
check the codes, the strobe or DQS code and the flags against answers worked out on the same
eyes, including a bit beyond each end, a bit left out and a cycle limit that ends the sweep before
any edge. The write test also checks that every trained bit lands within a code of its eye's
middle.
