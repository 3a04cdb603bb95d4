# Dobbit

Dobbit is the DQ bit of a DDR3-style controller PHY for a SKY130 1.8 V chip. It writes and reads at
1.6 Gb/s (UI = 625 ps) over a lossy 50 ohm channel. The transmitter is a segmented,
source-series-terminated driver of 200 ohm legs whose boost legs switch on at each data edge and
are released by the pad's own monitor once the pad has crossed Vref. The receiver samples DQ with
two StrongARM slicers on the edges of a delayed, gated strobe.

```
 d0..d7 (200 MHz) -> ser2 x4 -> ser4 -din-+-> 4 main legs (200 ohm each) -----------+
   ck0 -> ckdiv -> clk200        ck0..ck270 +-> bstlatch -> 4 boost pairs            |
                                 padmon <- pad, vref --^ (release)                   |
                                                                                     +== DQ pad == channel == DRAM
 rq/fq q0..q3 <- deser4 x2 <- slicer rise/fall <- pad, vref_rx (vrefdac)
        clk4 <- rxdiv <- outb_b          ^ outa, outa_b
                              dly (7-bit) <- rxstrobe (gated) <- DQS pad == channel == DRAM
```

Every block is a hand-written ngspice subcircuit on the SKY130 kit in `cells/`, with its own short
testbench in `benches/`. The slices and the lane that connect them are in `lane/`. The channel
model is in `chan/`, and the lane's measurement code (eye, bit compare, energy, stimulus) is the
C++ library in `meas/`.

## Results

The lane and block figures below come from one `signoff run signoff/dobbit.toml` in a clean
clone of commit 62b8fd6 (the run that `make check` does in CI). Each is a schematic figure,
meaning transistors with junction areas and estimated wire loads. None is from an extracted
layout. The lane carries one PRBS7 period: a 64-bit write burst, 8 UI of turnaround, and a 64 UI
read burst holding the next 63 bits and the wrap bit. Every bit is compared at fixed designed
positions.

| row (specification limit) | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|
| PRBS7 errors (0) | 0 | **20** (read) | 0 | lane |
| bits compared (at least 127) | 128 | 128 | 128 | lane |
| far-pad write eye height (at least 300 mV) | 414.9 mV | 373.8 mV | 448.6 mV | lane |
| far-pad write eye width (at least 0.6 UI) | 0.795 UI | 0.749 UI | 0.829 UI | lane |
| controller-pad read eye, for information | 244.6 mV, 0.658 UI | 229.6 mV, 0.654 UI | 259.8 mV, 0.653 UI | lane |
| energy, writes and reads with both terminations (at most 40, stretch 25 pJ/bit, at tt) | 17.74 pJ/bit | 15.83 pJ/bit | 19.85 pJ/bit | lane |
| largest strobe delay step (at most 30 ps) | 19.7 ps | 25.1 ps | 18.8 ps | dly |
| strobe delay range (at least 650 ps) | 1178 ps | 1561 ps | 931 ps | dly |
| strobe insertion at code 0 (plan: at most 250 ps at slow) | 420 ps | **542 ps** | 325 ps | dly |
| slicer wrong decisions at +-60 mV, 20 mismatch samples (0) | 0 | 0 | 0 | slicer |
| slicer decisions per sample (at least 4) | 12 | 12 | 12 | slicer |
| pad monitor delay, 100 mV overdrive (own row, at most 150 ps) | 103 ps | 132 ps | 68 ps | loop |
| release codes with boost width in 0.7 to 1.0 UI (own row, at least 1) | 2 | **0** | 4 | loop |

Codes were set by hand for each corner in `lane/run_lane.py`, because the logic that will find
them is not built yet:

| corner | pull-up, pull-down code | release code | boost pairs | delay code | Vref code |
|---|---|---|---|---|---|
| tt_25c_1v80 | 31, 29 | 1 (0.92 UI) | all four | 0 | 16 |
| ss_125c_1v71 | 44, 48 | 0 (1.08 UI) | all four | 0 | 16 |
| ff_m40c_1v89 | 19, 12 | 4 (0.90 UI) | all four | 0 | 16 |

The pull-up and pull-down codes are the ones that give 200 ohm per leg in the `drvleg_iv` bench.
The release code is the one whose boost width in the `loop` bench lies closest to 0.85 UI inside
the 0.7 to 1.0 UI window. At slow no code reaches the window.

The block benches that carry no row were run one corner at a time with `signoff sim` on the
cells of commit a069b26 (the loop bench's cells are those of 62b8fd6). Their figures are
schematic too:

| bench | figure | tt_25c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| txser | din jitter, peak to peak (plan: at most 30 ps) | 3.0 ps | 7.4 ps | 7.0 ps |
| txser | ser2 clock to q (plan: at most 300 ps) | 200 ps | 264 ps | 156 ps |
| txser | ckdiv duty (plan: 50 +-3%) | 49.7% | 49.8% | 49.8% |
| drvleg_iv | ohms per code step at 200 ohm, pull-up and pull-down | 2.57, 2.37 | 2.12, 2.50 | 2.82, 3.23 |
| drvleg | pad edge 20 to 80%, four legs | 85 ps | 119 ps | 78 ps |
| bias | output current (50 uA) | 50.1 uA | 50.2 uA | 50.2 uA |
| deser | deserialiser errors over 48 bits | 0 | 0 | 0 |
| vrefdac | vref_rx at code 16 | 0.900 V | 0.855 V | 0.945 V |

![far-pad write eye at tt](doc/plots/write_eye.png)
![controller-pad read eye at tt](doc/plots/read_eye.png)
![channel loss](doc/plots/channel_loss.png)

The eyes are from the same sign-off run at tt_25c_1v80 (`make plots` redraws them from a lane
run folder). The channel loss comes from an AC run of `chan/channel.spice`: 10.0 dB at 800 MHz
for the route alone and 10.01 dB with the pads.

Two rows miss at the slow corner. Read bits fail there because the strobe arrives at the
slicers 542 ps after the pad edge, past the read eye. No release code keeps the boost under
1.0 UI, because the release path is too long. Both misses are on the pending list with their
figures.

The lane is signed off only by the project's sign-off command, below. Figures that are not met yet,
and every part that is not built yet, are listed in `signoff/pending`.

## Tools

The project needs `ngspice` (45), the SKY130 kit under `$PDK_ROOT`, `g++`, `make`, Python 3 with
`numpy` and `pytest`, and the sign-off command `signoff`. `signoff run signoff/dobbit.toml` judges
every row of the specification at the typical, slow and fast corners; its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

## Use

| command | what it does |
|---|---|
| `make lane` | the whole lane on transistors at one corner (`CORNER=tt_25c_1v80` by default), through `signoff sim` |
| `make check` | builds, runs the unit tests, then `signoff run signoff/dobbit.toml` (this is what CI runs) |
| `make lane-beh` | the lane on the behavioural stand-ins in `beh/`, for debugging the bench only |
| `make plots` | channel loss and eye plots into `doc/plots/` (needs matplotlib) |

Both `make lane` and `make check` build what they need on a fresh machine. `.ci/run` installs
the packages and calls `make check`.

## Documents

- `doc/design_review.rst`: findings of the plan's reviews and where each is covered.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `meas/README.md`: the exact definitions of the lane's measurements.
