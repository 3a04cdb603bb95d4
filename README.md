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

All figures are from schematics (transistors with junction areas and estimated wire loads), not
from extracted layout. Each names the run that made it.

RESULTS_TABLE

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
