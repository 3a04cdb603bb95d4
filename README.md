# Dobbit

Dobbit is the DQ bit of a DDR3-style controller PHY for a SKY130 1.8 V chip. It writes and reads at
1.6 Gb/s (UI = 625 ps) over a lossy 50 ohm channel. The transmitter is a segmented,
source-series-terminated driver of 200 ohm legs whose boost legs switch on at each data edge and
are released by the pad's own monitor once the pad has crossed Vref. The receiver passes DQ through
a copy of the strobe path, so both carry the same fixed delay, and samples it with two StrongARM
slicers on the edges of a trained, delayed and gated strobe. SystemVerilog logic calibrates the
driver against an external resistor, picks the boost release delay from a ring oscillator, trains
the read gate, the strobe delay and Vref, and runs PRBS7.

```
 wdata (wclk) -> tx_gear 16:8 -> ser2 x4 -> ser4 -din-+-> 4 main legs (200 ohm each) -----------+
   ck0 -> ckdiv -> clk200        ck0..ck270           +-> bstlatch -> 4 boost pairs            |
                      relring -> rel_cal      padmon <- pad, vref --^ (release)               |
                                                                                               +== DQ pad == channel == DRAM
 rdata (wclk) <- rx_gear <- FIFO (clk4d) <- deser4 x2 <- slicers <- dlymatch <- rxstrobe (DQ copy) <- pad, vref_rx
                      clk4, clk4d <- rxdiv <- outb_b   outa, outa_b --^
                                  dly (7-bit) <- rxstrobe (gated) <- DQS pad == channel == DRAM
 zq_cal -> replica legs, zqswap, slicer <- zq pin (200 ohm to ground)
```

Every analog block is a hand-written ngspice subcircuit on the SKY130 kit in `cells/`. The slices,
the lane and the calibration replicas that connect them are in `lane/`. The channel model is in
`chan/`, the lane's measurement code (eye, bit compare, energy, stimulus) is the C++ library in
`meas/`, the logic is in `rtl/`, and the C++ link model that wraps the Verilated logic is in
`model/`.

## How the lane is trained

Each lane run starts with short transistor simulations of every block at the corner
(`model/measure_blocks.py`: leg resistance against code, driver edges, boost width against release
code, relring period, monitor, slicer, delay line at a subset of codes, data path, deserialiser and
clk4d timing, channel step responses, energy). The link model (`model/`) reads those figures, and
the Verilated logic calibrates and trains on it through its registers, exactly as it would on the
chip:

1. `zq_cal` searches the pull-up code against the zq resistor, twice with the comparator inputs
   swapped, then the pull-down code against a copy of the calibrated pull-up in the same way, with
   a majority of 4 decisions a step. A code that reaches an end, or a comparator that never
   decides, ends it with `zq_timeout` and the codes left at their reset values.
2. `rel_cal` counts relring edges for 512 wclk cycles and maps the count to the release code.
3. `train` finds the read gate position, then the strobe delay code between both edges of the
   first whole eye, then Vref, re-centres the strobe and sets the read offset. Each step has a
   time-out.

The model then sends 1e6 PRBS7 bits and counts the latency. The lane bench takes the codes and the
gate timing that the logic found, and the tx latency from the same run's block measurements, and
runs the transistor lane with them. One PRBS7 period is carried: a 64-bit write burst, 8 UI of
turnaround, and a 64 UI read burst holding the next 63 bits and the wrap bit, every bit compared at
fixed positions.

The data amplifier is a second `rxstrobe` instance, so it is a continuous-time comparator against
vref_rx that takes the decision, and the StrongARMs sample its complementary outputs after
`dlymatch`. `rxstrobe` is three stages: a low-Vt NMOS pair with poly loads on a mirrored tail,
two pairs of opposite sense into low-Vt PMOS mirrors, and a push-pull stage whose two currents
balance exactly where the pairs do, so matched pairs and not an inverter's trip point set the
threshold (within 3 mV of vref at every corner and both ends of temperature and supply). Each
instance draws about 0.9 mA. The plus and minus 60 mV row covers the amplifier and the slicers together. The delay
line is the interpolator between two tap chains of the first lane, not inverters with switched
loads as the specification words it. Switched loads as a fine stage would add their load to the
strobe's code-0 path alone, and the interpolator meets the step and range rows at every corner.

## Results

The figures below come from one `signoff run signoff/dobbit.toml` in a clean clone of commit
849a114, the run that `make check` does in CI, started by `bash .ci/run` with an empty HOME beside
a read-only copy of the shared limits. The pad monitor and the boost latch are simulated from
their extracted layouts (capacitance only); every other block is a schematic, meaning transistors
with junction areas and estimated wire loads. The model rows come from the link model on block
figures measured in the same run, on the same netlists. The spec check of that run passed all
43 of its items at every corner and at the temperature and supply ends of the rows that name
them. All three planted faults were caught (398 s), and the monitor and latch configurations
ended in SIGNOFF PASS, as did the dobbit configuration. The whole `.ci/run` exited 0 after
65 minutes.

| row (specification limit, or the project's own) | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|
| PRBS7 errors (0) | 0 | 0 | 0 | lane |
| bits compared (at least 127) | 128 | 128 | 128 | lane |
| far-pad write eye height (at least 300 mV) | 397.1 mV | 405.0 mV | 449.0 mV | lane |
| far-pad write eye width (at least 0.6 UI) | 0.803 UI | 0.802 UI | 0.808 UI | lane |
| read eye at the controller pad, at the trained sampling point, for information | 291.3 mV, 0.658 UI | 279.5 mV, 0.646 UI | 311.3 mV, 0.654 UI | lane |
| energy, writes and reads with both terminations (at most 40, stretch 25 pJ/bit, at tt) | 21.03 pJ/bit | 18.35 pJ/bit | 24.18 pJ/bit | lane |
| model against transistors on write eye height (at most 20%) | 6.93% | 2.59% | 7.35% | lane |
| model write eye height, for information | 369.6 mV | 394.5 mV | 416.0 mV | lane |
| write plus read latency (at most 4 wclk) | 3.266 wclk | 3.283 wclk | 3.252 wclk | model |
| errors in the long PRBS7 run (0) | 0 | 0 | 0 | model |
| bits in the long run (at least 1e6) | 1000064 | 1000064 | 1000064 | model |
| error-rate estimate from the statistical eye (stretch: at most -12) | -32.99 | -45.99 | -36.32 | model |
| shortest write preamble at the bench DRAM (own, at least 2 UI) | 4.09 UI | 4.26 UI | 3.95 UI | model |
| driver pull-up after calibration at -40 C and 125 C (45 to 55 ohm) | 49.87, 50.25 | 50.73, 50.46 | 49.23, 48.78 | zcal |
| driver pull-down after calibration at -40 C and 125 C (45 to 55 ohm) | 50.04, 50.64 | 50.74, 50.55 | 49.58, 48.99 | zcal |
| slicer decisions at +-60 mV with the data amplifier (0 wrong, at least 4 a sample) | 0 wrong, at least 12 decisions, 20 samples | 0 wrong, at least 12 decisions, 20 samples | 0 wrong, at least 12 decisions, 20 samples | slicer |
| largest strobe delay step (at most 30 ps) | 15.2 ps | 20.2 ps | 14.8 ps | dly |
| strobe delay range (at least 650 ps) | 1179 ps | 1565 ps | 933 ps | dly |
| strobe against data path at code 0 (own, at most 60 ps) | 12.8 ps | 25.2 ps | 5.3 ps | match |
| receiver threshold against vref, worst of both amplifiers and three vref levels, at -40 and 125 C and 1.71 and 1.89 V (own, within 10 mV) | -0.48 to 0.47 mV | -0.26 to 1.32 mV | -1.00 to 0.32 mV | rxthr |
| slicer clock to q behind the data amplifier and straight from the pad, worst of the four ends (own, at most 250 ps) | 99.5, 130.9 ps | 117.1, 160.2 ps | 86.8, 112.7 ps | slicer |
| strobe duty error, code 0 and the middle code of every coarse step, worst of the four ends (own, at most 30 ps) | 11.7 ps | 20.4 ps | 8.0 ps | dly_duty |
| pad monitor delay, 100 mV overdrive (own, at most 150 ps) | 104 ps | 126 ps | 80 ps | loop |
| boost width at the code rel_cal picks (own, 0.7 to 1.0 UI) | 0.736 UI | 0.983 UI | 0.921 UI | loop |
| release code rel_cal picks, for information | 0 | 0 | 1 | loop |
| relring period (own, at least 22 ns) | 52391 ps | 68871 ps | 42181 ps | relring |
| deserialiser errors (own, 0) | 0 | 0 | 0 | deser |
| clk4d after the last deserialiser change (own, at least 100 ps) | 211 ps | 282 ps | 163 ps | deser |
| clk4d before the next load (own, at least 625 ps) | 3662 ps | 3618 ps | 3688 ps | deser |
| clk4d reset errors (own, 0) | 0 | 0 | 0 | deser |
| deserialiser errors, reset errors and clk4d margin at the four ends (own, 0, 0, at least 100 ps) | 0, 0, 185 to 236 ps | 0, 0, 215 to 281 ps | 0, 0, 163 to 203 ps | deser |
| logic bench failures (0), cases (at least 3), reset unknowns (0), byte reset unknowns (own, 0) | 0, 37 (3 listed misses), 0, 0 | | | logic |
| drawn monitor delay, pad to mon at 100 mV, loaded by the drawn latch (at most 150 ps) | 120.6 ps | 142.6 ps | 97.7 ps | monitor (`signoff/padmon.toml`) |
| drawn latch errors (0) and events (at least 8) | 0, 32 | 0, 30 | 0, 32 | latch (`signoff/bstlatch.toml`) |
| IBIS against transistors at the far pad (at most 10%) | 0.53% | 0.81% | 0.28% | ibis |
| logic setup slack at the slow and fast Liberty corners (at least 0), hold slack (at least 0), route and antenna violations (0) | +0.083 ns, +0.250 ns, +0.174 ns, 0, 0 | | | flow |

The codes that the logic found on the model at each corner, and that the transistor lane used:

| corner | pull-up, pull-down code | release code | boost pairs | delay code | Vref code |
|---|---|---|---|---|---|
| tt_25c_1v80 | 31, 29 | 0 | 1111 | 36 | 16 |
| ss_125c_1v71 | 43, 46 | 0 | 1111 | 28 | 16 |
| ff_m40c_1v89 | 20, 13 | 1 | 1111 | 47 | 16 |

The gate opened 445 ps before the first read bit at the controller pad and closed 40.18 ns after
it at every corner. The read eye is framed on the sampling point of the trained delay code, which
fell 0.576, 0.583 and 0.587 UI after the bit's edge at tt, ss and ff.

The error-rate estimate is a statistical eye from the model, not a measured rate. Every bit of
the long run has its margin scanned against time around its sampling instant, and the scan is
integrated over Gaussian timing jitter and Gaussian voltage noise. It assumes 2 mV rms noise at
the DRAM's receiver and at the slicer, and 10 ps rms jitter of the sampling strobe against its
data. DQ and its strobe leave on the same clock edge in both directions, so the launching clock's
own jitter moves both alike and drops out. The long run carries 1,000,064 bits, so it shows no
rate below about 1e-6 by itself. The bathtub below is the same integral taken at sampling points
across the UI and at thresholds around the trained one.

![far-pad write eye at tt](doc/plots/write_eye.png)
![controller-pad read eye at tt](doc/plots/read_eye.png)
![training trace at tt, link model](doc/plots/model_training.png)
![margin scan at tt, link model](doc/plots/model_margins.png)
![bathtub at tt, link model](doc/plots/bathtub.png)
![channel loss](doc/plots/channel_loss.png)

The eyes come from the tt lane run and the training trace, margin scan and bathtub from the tt
model run of the clean-clone sign-off run of commit 30b2d9d (`make plots` redraws them from run
folders). The channel loss comes from an
AC run of `chan/channel.spice`: 10.0 dB at 800 MHz for the route alone and 10.01 dB with the pads.

The block benches that carry no row were run one corner at a time with `signoff sim` on the cells
of commit a069b26, which these cells still are. Their figures are schematic too:

| bench | figure | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| txser | din jitter, peak to peak (plan: at most 30 ps) | 3.0 ps | 7.4 ps | 7.0 ps |
| txser | ser2 clock to q (plan: at most 300 ps) | 200 ps | 264 ps | 156 ps |
| txser | ckdiv duty (plan: 50 +-3%) | 49.7% | 49.8% | 49.8% |
| drvleg_iv | ohms per code step at 200 ohm, pull-up and pull-down | 2.57, 2.37 | 2.12, 2.50 | 2.82, 3.23 |
| drvleg | pad edge 20 to 80%, four legs | 85 ps | 119 ps | 78 ps |
| vrefdac | vref_rx at code 16 | 0.900 V | 0.855 V | 0.945 V |

The blocks were also run once at six crossed corners (`make corners`, `doc/corners.rst`). The
receive path's misses there are mended: the strobe amplifier now stays within 3 mV of vref at
every crossing (115 mV below before, at slow devices and -40 C), the slicer takes at most 160 ps
from clock to q with its input straight from the pad (302 ps before), and the delay line's duty
error is at most 25.8 ps on the short duty bench (35 ps before, at fast devices with high poly).
Each of these is now an own row at both ends of temperature and supply at every sign-off corner.
Two transmit-side misses remain in `signoff/pending`: at slow devices and -40 C the leg's
pull-up moves 19% over the pad range and four legs give a 133 ps pad edge. The drawn monitor,
extracted and loaded by the drawn latch, takes 196 ps at slow devices and -40 C against its
150 ps (`corners/run.sh` on the extracted blocks of f2816f7).

## Channel margin

The link model trains and carries 1,000,064 PRBS7 bits without an error on channels of 8 to
14 dB at 800 MHz at every corner (`make loss-sweep` on commit 5f68802, block figures from the
schematic). Its far-pad write eye holds 300 mV up to 11 dB, so the lane has 1 dB of loss margin
over the specification's 10 dB, and only 303.8 mV at tt there. The model cases on a 12 dB channel
and on the specification's channel with 1 pF 120 ps before the DRAM (`make cases-channel`) train
at every corner in `make test`. On 12 dB the write eye is 263 to 276 mV, below the specification's
300 mV.

![loss margin, link model](doc/plots/loss_margin.png)

The transistor lane at tt on the 12 dB channel (`make lane-loss12`, cells of commit 83f6f98,
drawn monitor and latch extracted) fails. It read 3 wrong bits of 64, each a lone 0 after a run
of ones (read bits 23, 40 and 63, the last after seven ones), with a 268.4 mV, 0.701 UI write eye
and a 185.3 mV, 0.499 UI read eye at the controller pad at the trained point. The same target on
commit 9b57bec, before the strobe and data amplifier was redesigned, read no wrong bit (write eye
268 mV). The new amplifier is three stages and adds about 145 ps to the data path at tt. Its
bandwidth is not what loses the bits: driven alone with the pad waveform of that run (old and new
cell side by side, each loaded by dlymatch, one ngspice run at tt outside the benches), the new
cell's delay stays within 294 to 319 ps over the burst's data crossings, the old one's within 125
to 219 ps, and every short pulse comes through. The cause is not found yet. Read against the sampling edges (outa) of the lane
run, the same side-by-side output changes 185 ps or more before an edge but as little as 82 ps
after it, so the trained code seems to put the sample late in the transistor eye. This is only an
estimate, because the dlymatch of that run carries no slicer load.

## Drawn blocks

The pad monitor and the boost latch set the boost loop's timing, so they are the two blocks that
are drawn. `layout/padmon.tcl` and `layout/bstlatch.tcl` are Magic scripts that take every device
from the kit's generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its pfet twin, and the MIM
generator), place them in rows with hand-drawn wells and taps, and wire them with plain paint on
fixed tracks. `make layout` runs them and writes GDS, LEF and `.mag` into `build/layout`. The
sign-off command extracts them (capacitance only), and every bench that lists them (the lane, the
loop bench, the block measurements and the monitor and latch benches) simulates the extracted
netlist. The schematics list the drawn fingers, because the kit's models are binned by finger
width. The other blocks are not drawn and keep their estimated wire loads.

| block | size | area | extracted wiring | DRC (KLayout and Magic) | LVS |
|---|---|---|---|---|---|
| padmon | 20.00 x 19.36 um | 387.2 um2 | 80.8 fF | clean | 18 devices match |
| bstlatch | 63.37 x 103.02 um | 6528.4 um2 | 1120 fF | clean | 290 devices match |

The sizes, wiring and LVS counts come from `signoff run signoff/padmon.toml` and
`signoff/bstlatch.toml` on the cells and scripts of commit f2816f7.

The monitor keeps its output `mon` on a short metal2 stub at the edge where the latch sits, and
the latch's `mon` port is on a metal4 column over its mon input stage. The release-line units 1
to 6 are wired on li1 and metal1 beside their devices, so each unit net carries 2.9 to 3.4 fF, and
`relring` carries the same loads as estimates so that rel_cal still reads the line's speed. The
mon_line taps to the seven take gates are equal.

![pad monitor layout](doc/plots/padmon_layout.png)
![boost latch layout](doc/plots/bstlatch_layout.png)

The latch of commit f2816f7 simulated from its schematic and from its extracted layout. The
extracted figures come from `signoff run signoff/padmon.toml` and `signoff/bstlatch.toml` and
from `signoff sim signoff/dobbit.toml loop` at each corner, and the schematic latch widths from
the latch bench with `--schematic`, all on the cells of that commit. The clean-clone sign-off run
of commit 6be6829, with the latch before it was resized, is given for comparison:

| figure | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| monitor delay, extracted (limit 150 ps) | 120.6 ps | 142.6 ps | 97.7 ps |
| monitor delay, extracted, 6be6829 | 106.5 ps | 128.9 ps | 81.8 ps |
| latch width at code 0, schematic / extracted | 195 / 281 ps | 222 / 337 ps | 183 / 250 ps |
| latch width at code 7, schematic / extracted | 904 / 1312 ps | 1091 / 1607 ps | 788 / 1128 ps |
| latch din to boost on, extracted | 206 ps | 265 ps | 152 ps |
| boost width at the code rel_cal picks, extracted (0.7 to 1.0 UI) | 0.736 UI (code 0) | 0.983 UI (code 0) | 0.921 UI (code 1) |
| the same, extracted, 6be6829 | 0.836 UI | 1.120 UI | 0.959 UI |
| relring period (at least 22 ns) | 52.4 ns | 68.9 ns | 42.2 ns |

The wiring makes the release line slower per code and the code-0 path longer than on the
schematic. On the first three drawings code 0 held the boost for 1.12 UI at ss_125c_1v71. The
latch of f2816f7 skews the mon inverters towards the edge that starts a release and widens the
code-0 compares and unit 7 (`doc/failures.rst`), which brings code 0 to 0.983 UI there, at the
cost of 14 to 16 ps of monitor delay from the larger mon load. rel_cal's table was refitted on
its loop runs (`benches/fit_release.py` at tt, ss, ff and ss with low poly, where code 0 gives
0.928 UI). The margins are thin: 0.017 UI at ss and 0.036 UI above the window's floor at tt. The
latch bench flips mon 1.85 ns after each din edge, as the far end's reflection would; a
reflection that lands while the boost is still on is printed but not counted as an event.

The Results table above comes from the clean-clone sign-off run of commit 849a114, which
simulates this latch in the lane and the loop bench.

## Logic flow

`flow/run_flow.sh` takes the logic through the kit's stock OpenROAD flow (sky130hd) and times the
routed layout at the slow (`ss_100C_1v60`, the slowest library near our 1.71 V) and fast
(`ff_n40C_1v95`) Liberty corners with a 5% derate. `flow/dobbit.sdc` gives the reason for every
constraint: the read gate's retiming hops are ordinary single-cycle paths, and the analog
interface takes its delays from the transistor benches: the serialiser's output delay from the
latest launch that ser2 still takes (2513 ps after the clk200 rise at slow devices, -40 C and
1.71 V, `benches/txser_window.py`), clk200's source latency from ckdiv's measured delay, and
the load of every output from the input charge of the analog pins it drives
(`flow/port_loads.sdc`, written by `benches/port_loads.py`). `dqs_oe` is the DQS driver enable,
registered on clk200_b and timed as `oe` is. It is the sign-off bench `flow`. Its run in the
clean-clone CI run of commit 30b2d9d (4 cores, 19 minutes, the same figures as a run alone):

| row | figure |
|---|---|
| worst setup slack, slow and fast (at least 0) | +0.083 ns (slow), +0.250 ns (fast) |
| worst hold slack (at least 0) | +0.174 ns |
| route violations (0), antenna violations (0) | 0, 0 |
| cells, area without fill, decap and taps | 4471, 47,624 um2 |

The worst setup path at the slow corner runs from tx_gear's request samples through the transmit
busy flag to the termination enables `term` and `termdqs`, which carry 77 fF each. The
FIFO read path into `rdata` now has 0.25 ns or more, after each FIFO half and the falling-edge
sample got flops of their own (`doc/failures.rst`). The flow keeps the kit's mux4 cells out,
because at the slow corner one takes as long as three levels of mux2.

## Board models

`ibis/dobbit.ibs` is generated by `make ibis` from ngspice sweeps of the DQ pin at each corner's
calibrated codes, and the `ibis` bench holds it against the transistor pin on a PRBS7 write
through the channel into the bench DRAM. The driver model names the transmitter's IBIS-AMI
library, which `ami/` builds from the link model's own equations, so the boost that a channel
simulator sees is the one the link model trains on. The figures below come from `signoff sim
signoff/dobbit.toml ibis`, one run a corner on the cells of commit 4258af3 (schematic, the pad
monitor extracted).

| row | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| IBIS against transistors at the far pad, largest error as a share of swing (at most 10%) | 0.52% | 0.82% | 0.28% |
| C_comp, driver off, with the channel deck's 200 fF pad estimate | 940.9 fF | 997.9 fF | 875.0 fF |

The driver model carries its timing test load (50 ohm to vdd/2, measured at vdd/2). `make ibis`
also writes one AMI parameter file for each IBIS column (`ami/dobbit_tx_typ.txt`, `_min` and
`_max`) from the same corner runs, with the codes the logic trained there recorded in them, and
`ami/dobbit_tx.ami` selects the column's file and codes with `Format Corner`. A board team
receives `dobbit.ibs`, `dobbit_tx.ami`, `libdobbit_ami.so` and the three parameter files, and
`ami/test_board_files.py` copies only those into an empty folder and runs all three columns
through pyibis-ami, watching that the library opens nothing else.

The parameter files in `tests/cases` are written by `make cases` (`model/trained_params.py`) from
the model run folders of a sign-off run, with the trained codes and the zq resistor recorded.
`tests/test_cases.py` trains the model on each and requires the recorded codes, and the AMI
tests take their codes from the files and match the model's own result for the same bits to
within 1e-4 of the launched wave (`make test`).

## Byte lane

`rtl/dobbit_byte.sv` puts eight DQ bits on one DQS, with a read deskew code on every bit and a
write deskew code on every bit and on DQS, trained by the logic through the bench DRAM. The
deskew stages are delays per code in the link model (64 codes of 6.25 ps) and are not built as
transistors, and the transistor lane stays one bit. With board skews of -95 to +100 ps the byte
trains at every corner and runs 1,000,064 PRBS7 bits on each bit without an error, and the worst
write margin at the DRAM goes from 27.9 to 140.9 mV at tt (link model on the parameter files in
`tests/cases`: `dobbit_byte_model` and the logic bench of commit 0571c83, which print the same
margins; `model/README.md`). The logic bench carries the byte's cases. Centring in time leaves
DQ0 and DQ6 up to 17 mV below, or equal to, their untrained margins, so those three cases are
listed misses (`tests/cases/logic_misses.txt`).

One phase search (`rtl/take_phase.sv`) finds the clk200 edge mid-way between wclk edges for the
whole lane, and its take feeds every bit's gear, the write strobe and the gate, so no bit can
lock a clk200 period apart from the others. `rtl/tb/byte_take_tb.sv` gives the eight bits their
own wclk arrivals over 0 to 400 ps and checks that every bit is written with its strobe.

## CPU and wall time

The clean-clone `bash .ci/run` of commit 849a114 took 65 minutes wall on 8 cores: 48 minutes
(2905 s) for the dobbit spec check, 7 for its three planted faults and 2 for the monitor and latch
configurations. The spec check took 38 minutes on commit 30b2d9d. It grew because the receive
path's own rows run their benches at four temperature and supply ends of every corner (the deser
bench alone about 30 CPU minutes). The flow bench took 19 minutes of the spec check, and the link
model's statistical eye adds about a minute of CPU to each model and lane bench. The table below
is of the run of e3b4b74, on cells that the run of 30b2d9d left unchanged, where the block measurements took 101, 94 and 165 CPU s
at tt, ss and ff in the lane bench and 108, 103 and 184 CPU s in the model bench. The wall
minutes of each run come from the time stamps of its run folder. Runs shared the cores, so a
run's CPU time is at most its wall time.

| bench | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | what takes the time |
|---|---|---|---|---|
| lane | 18.9 | 18.3 | 21.8 | block measurements, the model (a few CPU s), then the transient |
| flow (no corner), run of 30b2d9d | 19 | | | synthesis, placement and routing on 4 cores, then the final timing |
| loop | 12.2 | 11.4 | 13.9 | the loop deck with 14 legs; the relring deck runs after it |
| dly | 6.4 | 6.6 | 13.3 | 128 codes in four ngspice runs at once |
| ibis | 4.4 | 2.8 | 3.0 | the transistor pin on 64 bits |
| model | 2.3 | 2.3 | 4.2 | the same block measurements and the model |
| zcal, each of -40 and 125 C | 1.4, 1.1 | 1.2, 1.2 | 1.8, 0.8 | |
| logic (no corner) | 1.4 | | | |
| match | 0.3 | 0.3 | 0.9 | |

The lane's transient was profiled on the tt deck with ngspice's `rusage`. Device evaluation took
650 of 874 s of analysis (5,847 time points with a 50 ps step limit, 4.7 iterations a point), so
a coarser step limit saves little. Device bypass (`.options bypass=1`) brought the same deck with
its own 20 ps limit to 624 s, 408 s of it device evaluation, with the eye, bit and energy figures
unchanged to 0.02 mV, 0.002 UI and 0.01 pJ. The block measurements stay over the 3 CPU minutes a
corner at ff in the model bench, and CI stays over its 30 minute aim; both are listed in
`signoff/pending`.

## Tools

The project needs `ngspice` (45), the SKY130 kit under `$PDK_ROOT`, `g++`, `make`, Verilator (5)
and Icarus Verilog (13, or the Debian packages that `.ci/run` installs where they are missing),
Python 3 with `numpy`, `pytest` and `pyibis-ami` (10.1.0, for the IBIS and AMI tests), `strace`
(the board-file test watches the AMI library's file opens), Magic
(8.3) and Netgen for the drawn blocks, OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's
flow, and the sign-off command `signoff`. `make plots` also needs `matplotlib`, and the layout plots the `klayout` Python
module. `signoff run signoff/dobbit.toml` judges every row of the specification at the
typical, slow and fast corners; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| command | what it does |
|---|---|
| `make lane` | block measurements, training on the model and the transistor lane at one corner (`CORNER=tt_25c_1v80` by default), through `signoff sim` |
| `make layout` | the drawn monitor and latch, GDS and LEF into `build/layout` |
| `make area` | the drawn blocks' areas and the other cells' estimates (`doc/datasheet.rst`) |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, with its slack and violations |
| `make ibis` | `ibis/dobbit.ibs` and the three AMI parameter files regenerated from sweeps at the three corners (about 7 minutes) |
| `make cases` | `tests/cases/params_*.txt` from the model run folders of a sign-off run (`CASE_RUNS` to name others) |
| `make cases-channel` | `tests/cases/params_loss12_*.txt` (12 dB) and `params_cap1p_*.txt` (1 pF 120 ps before the DRAM) from `chan/fit.py` and the channel deck, with the other block figures from `params_CORNER.txt` |
| `make loss-sweep` | the link model on channels of 8 to 14 dB at each corner, with `doc/plots/loss_margin.png` (needs matplotlib, outside CI) |
| `make lane-loss12` | the transistor lane at one corner on the 12 dB channel, into `build/lane_loss12` (about 20 minutes) |
| `make ami` | the IBIS-AMI library `build/ami/libdobbit_ami.so` |
| `make test` | the measurement library's, logic's, model's and calibration's own tests and the Python tests |
| `make check` | builds, runs the tests, then `signoff run` on `signoff/dobbit.toml`, `signoff/padmon.toml` and `signoff/bstlatch.toml` (this is what CI runs) |
| `make plots` | channel loss, eye and model plots into `doc/plots/` from run folders (`LANE_RUN`, `MODEL_RUN`) |
| `make corners` | each block's shortest bench at the crossed corners, outside CI (`doc/corners.rst`) |
| `make -C zcal mismatch` | zcal with 20 mismatch samples at each corner, outside CI |

Figures that are not met yet, and every part that is not built yet, are listed in
`signoff/pending`.

## Documents

- `doc/datasheet.rst`: the IP's ports, registers, modes and figures with their sources.
- `doc/design_review.rst`: findings of the plan's reviews and where each is covered.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/corners.rst`: the blocks at the crossed corners.
- `meas/README.md`: the exact definitions of the lane's measurements.
- `model/README.md`: the link model's equations and what it leaves out, and the byte lane.
- `ibis/README.md`, `ami/README.md`: how the IBIS tables are taken and held against the
  transistors, and what the AMI model does.
