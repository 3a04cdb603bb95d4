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
`dlymatch`. The plus and minus 60 mV row covers the amplifier and the slicers together. The delay
line is the interpolator between two tap chains of the first lane, not inverters with switched
loads as the specification words it. Switched loads as a fine stage would add their load to the
strobe's code-0 path alone, and the interpolator meets the step and range rows at every corner.

## Results

@@RESULTS@@

## CPU and wall time

@@CPU@@

## Tools

The project needs `ngspice` (45), the SKY130 kit under `$PDK_ROOT`, `g++`, `make`, Verilator (5)
and Icarus Verilog (13, or the Debian packages that `.ci/run` installs where they are missing),
Python 3 with `numpy` and `pytest`, and the sign-off command `signoff`. `make plots` also needs
`matplotlib`. `signoff run signoff/dobbit.toml` judges every row of the specification at the
typical, slow and fast corners; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| command | what it does |
|---|---|
| `make lane` | block measurements, training on the model and the transistor lane at one corner (`CORNER=tt_25c_1v80` by default), through `signoff sim` |
| `make test` | the measurement library's, logic's, model's and calibration's own tests and the Python tests |
| `make check` | builds, runs the tests, then `signoff run signoff/dobbit.toml` (this is what CI runs) |
| `make plots` | channel loss, eye and model plots into `doc/plots/` from run folders (`LANE_RUN`, `MODEL_RUN`) |
| `make corners` | each block's shortest bench at the crossed corners, outside CI (`doc/corners.rst`) |
| `make -C zcal mismatch` | zcal with 20 mismatch samples at each corner, outside CI |

Figures that are not met yet, and every part that is not built yet, are listed in
`signoff/pending`.

## Documents

- `doc/design_review.rst`: findings of the plan's reviews and where each is covered.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/corners.rst`: the blocks at the crossed corners.
- `meas/README.md`: the exact definitions of the lane's measurements.
- `model/README.md`: the link model's equations and what it leaves out.
