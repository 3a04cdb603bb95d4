# Link model

`dobbit_model` is a bit-by-bit simulator of the lane around the Verilated logic (`rtl/dobbit_phy.sv`).
Every analog block is an equation on figures measured from its transistors at one corner, which
`model/measure_blocks.py` writes to `params.txt`. The logic runs its own calibration and training
through its registers, as it would on the chip, and then the model sends a long PRBS7 and counts the
latency.

```
make -C model            # build/model/dobbit_model, dobbit_byte_model and the three test programs
make -C model test       # test_model, test_link and test_byte end with "N passed, M failed"
build/model/dobbit_model --params tests/cases/params_tt_25c_1v80.txt --out build/model/tt
python3 model/plot_model.py build/model/tt --out doc/plots --label "model, tt_25c_1v80"
```

As the sign-off bench `model`, `lane/run_lane.py --model-only` measures the blocks at the corner
with `measure_blocks.py` into the run folder and runs `dobbit_model` on them with the corner's rzq.
As the bench `lane` the same script goes on to the transistor lane with the codes found.

## Time and clocks

Time is kept in picoseconds as a double, and the model jumps from event to event. The 400 MHz
phases change every UI (ck0 rises at 0, 2500, 5000 ps and so on, ck90 625 ps later), clk200 toggles
on every ck0 rising edge plus the ckdiv delay (`ckdiv_delay_ps` if the parameter file has it,
otherwise 0), and wclk runs at 100 MHz from a fixed phase (1300 ps by default). Everything else is
an event: strobe crossings, the slicer clocks, clk4, clk4d, the deserialiser outputs, the
calibration comparator and the relring output. The logic is evaluated once per time step, with
all the inputs of that step applied together.

## Transmit

At every clk200 rising edge the model reads `d[7:0]`, `dqs_d[7:0]` and `dqs_oe`. Bit k of the word
starts at the near pad at

    t_k = t(ck0 edge) + tx_latency_ps + k UI

`oe` and `en` go straight to the legs and take effect 300 ps after they change. `dqs_oe` goes
with its own strobe word through the serialiser, so a word with `dqs_oe` low leaves the strobe pad
undriven.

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
burst is the DRAM's memory, and every read returns it.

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

A failed training is a result, not a crash. The program prints `training_ok = 0` and the step
that failed, goes on with the codes the logic holds, and counts the 64 read bits of a burst that
never completes as errors (`long_incomplete_bursts`). The latency is taken on a trained link only,
so after a failed training, or a retrained link that fails at another phase, no `latency_wclk` is
printed and its row fails as not measured. The program exits with status 1 on a bad parameter
file or a write eye it cannot measure, and 2 on a bad command line.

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
| `bits_per_cpu_s` | speed of the long run |

Files in DIR: `trained.txt` (codes for the lane and its predicted timing), `model_figures.txt` (the
figures above, as printed), `write_burst.txt` (the
far-pad waveform of the lane's burst in wrdata format), `training_trace.csv` (codes, and the wrong
bits of every read, through training) and `margin_scan.csv` (worst margin and error-rate estimate
against sampling offset), from which `plot_model.py` draws `model_training.png` and
`model_margins.png`.

## Error-rate estimate

Every bit of the long run gives a probability from its own margin at its sampling point:

    p = Q(m / sigma),   sigma^2 = sigma_v^2 + (dv/dt)^2 sigma_t^2

with m the noiseless distance from the threshold (vdd/2 at the DRAM, `vref_rx` at the slicer),
sigma_v = 2 mV rms of noise at the slicer, and sigma_t = 14.1 ps rms, which is 10 ps rms of jitter
on the launching clock and 10 ps rms on the sampling clock, independent. `ber_log10` is the log of
the mean of p over every write and read bit. This is an estimate from the model's margins; it is
not a count.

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
  estimate.

## Tests

`test_model` checks the equations alone: a step through a known RC (63% at one time constant, the
crossing at tau ln 2, a ramp into the RC against its closed form), a boosted edge against
`(Z0 + Rm) / (Z0 + Rb)`, the delay table with a backward step, the leg interpolation, the
comparator and its offset sense, and parameter files with a missing, garbled or malformed entry,
each of which must fail. `test_link` runs the Verilated logic on a made-up channel (a 1 ns line
behind a 40 ps RC): training, a burst written and read back, the write launch against the ck0
grid, the read arrival against the round-trip delay, a write driven into a read answer (one
collision), a missing resistor and a comparator offset.

## Byte lane

`dobbit_byte_model` runs the byte lane of `rtl/dobbit_byte.sv`: eight DQ bits on one DQS, each with
its own board skew. Calibration, the read gate, the strobe delay and Vref are shared, and the logic
trains them exactly as the single bit does, judged on DQ0 alone. It then trains one deskew code a
bit, so that every bit's eye sits on the shared strobe.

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
the strobe crossing it samples on. Writes are not deskewed, so the DRAM sees every bit with its
board skew.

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

### Registers above the single bit's

The byte's register address has five bits. Addresses 0 to 9 are the single bit's, with ERRCNT
holding the sum of the eight checkers' counts and STATUS showing done only once the deskew is
through.

| address | name | access | contents |
|---|---|---|---|
| 10 | DESKEW_TIMEOUT | read | one time-out flag a bit, DQ0 in bit 0 |
| 11 | DESKEW_FAILED | read | bit 0: the strobe found no common eye after the deskew |
| 16 to 23 | DESKEW0 to DESKEW7 | read, write | deskew code of each bit, 6 bits |
| 24 to 31 | ERRCNT0 to ERRCNT7 | read | PRBS errors of each bit's checker |

### Long run and figures

After training the program writes and reads back bursts of PRBS7 on all eight bits, each bit
starting 17 bits further into the sequence than the one before. The default run is 7814 bursts,
1,000,064 bits a bit (writes and reads together) and 8,000,512 in all. Per bit it prints the
skew, the deskew code and delay, the residual skew, the time-out flag, the write and read errors,
the bits, the worst noiseless margin at the DRAM and at the slicer, and the error-rate estimate
of the single bit's model. The residual skew of a bit is its arrival at the slicer
(`skew_k + deskew(code_k)`) less the mean over the bits that trained, and `byte_residual_skew_ps`
is the spread of those arrivals. The figures also go to `DIR/byte_figures.txt`.

| option | default | meaning |
|---|---|---|
| `--bits-per-bit N` | 1000000 | bits of each DQ in the long run, writes and reads together |
| `--skew BIT=PS` | | replaces one bit's board skew |
| `--rzq`, `--read-delay`, `--wclk-phase`, `--seed` | | as for `dobbit_model` |

At tt (`tests/cases/params_tt_25c_1v80.txt`, model) training closed with no time-out, the codes were
15, 32, 7, 22, 0, 27, 12 and 18 for DQ0 to DQ7, the arrivals at the slicers spread over 7.5 ps,
and the long run had no error in 8,000,512 bits, in about 10 CPU s. The worst read margin was
123.9 mV (DQ1). Writes carry the skews, and DQ1, 95 ps early, kept only 25.3 mV at the DRAM,
with an error-rate estimate of 10^-3.8 for that bit. With DQ1 or DQ4 moved by `--skew`, writes
start to fail in the model between 110 and 120 ps early and between 150 and 180 ps late, while
reads still train.

### Tests

`test_byte` runs on the made-up channel of `test_link`: the deskew step and its code range, a board
skew beyond 1 ns or not a number refused, a bit one UI late on the board, which the DRAM and the
slicers both take one bit behind the rest (and which training flags alone), and two bits 40 ps
either side of the rest in both orders, where the later bit keeps code 0, the rest take 40 ps and
the earlier one 80 ps. The logic bench adds seven byte cases: training with the set-up's skews at
tt, ss and ff (every code within two of the code that lines its bit up with DQ4, and random bursts
right on every bit), DQ5 400 ps early and DQ2 350 ps late at tt (only that bit flagged, the rest
right), nine read arrivals over 5 ns, and a PRBS error caught by its own bit's checker.
`rtl/tb/deskew_train_tb.sv` (in `make -C rtl test`) runs the trainer alone against a byte whose
eyes are given as formulas, and checks the codes, the strobe code and the flags against answers
worked out on the same eyes, including a bit beyond each end and a cycle limit that ends the scan
before any edge.
