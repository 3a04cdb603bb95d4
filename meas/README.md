# dobbit-meas

`dobbit-meas` takes the waveforms that the lane decks write with ngspice `wrdata` and turns them into the figures we sign off on (eye, bit errors, energy). It also makes the stimulus those decks need (PRBS7 bits and PWL text). The same code is built as `libmeas.a` with `include/meas.hpp`, and the link model links it to measure the way the lane bench does. Everything is in SI units inside the library, and the CLI converts to mV and pJ only when printing.

```
make -C meas          # build/meas/dobbit-meas, build/meas/test_meas, build/meas/libmeas.a
make -C meas test     # ends with "N passed, M failed"
```

## Input files

Write the file from the deck with both options set, otherwise the header is missing or every vector gets its own time column:

```
set wr_singlescale
set wr_vecnames
wrdata lane_dq.txt v(dq_far) v(vref) i(vdd)
```

Vectors are looked up by the exact name in the header, so a node is `v(dq_far)` and a supply current is `i(vdd)` if that is how it was written. We read the file strictly. A missing or empty file, a header that does not start with `time`, a repeated name, a row with the wrong number of columns, anything in a number that is not a finite number (units such as `625ps` included), time that does not strictly increase, fewer than two rows, an absent vector and any time outside the data all stop the tool with a message on stderr. No figure is printed in that case.

| exit status | meaning |
|---|---|
| 0 | figures printed |
| 1 | bad file, missing vector or time outside the data |
| 2 | bad command line (the usage text follows the message) |

## Figures

Every figure is printed on stdout as a `name = number` line. A level given as NAME_OR_VOLTS (`--vref`, `--voltage`) is a vector when the header has that name and a fixed value in volts otherwise.

| command | prints | meaning |
|---|---|---|
| `eye` | `eye_mv` | eye height at the bit centres in mV |
| | `eye_ui` | eye width at vref in UI |
| | `eye_errors` | bits on the wrong side of vref at their centre |
| `bits` | `errors`, `bits` | mismatches and the number of bits compared |
| `energy` | `energy_pj` | energy drawn from the supply over the window in pJ |
| | `energy_pj_per_bit` | `energy_pj` divided by `--bits` |

### Eye

```
dobbit-meas eye --file lane_dq.txt --signal 'v(dq_far)' --vref 0.9 --t0 12.5e-9 --ui 625e-12 --bits 0000001000001100
```

Bit k is centred at t0 + (k + 0.5) UI, and the waveform is interpolated linearly between samples. We take d = v - vref at every centre. The height is the lowest d over the ones minus the highest d over the zeros. The bit string must hold at least one of each.

For the width we step an offset tau away from the centre in 1 ps steps, in both directions, for every bit. A one is right while d > 0 and a zero while d < 0. A sample on vref counts as wrong. The eye reaches as far to the left as the narrowest bit allows on the left, and the same holds on the right. The width is the sum of the two reaches, so it can be up to 2 ps narrower than the true opening. A bit that is already wrong at its centre makes the width 0.

The scan stays inside the UI slot of the bit, [t0 + k UI, t0 + (k + 1) UI], because a long run of equal bits would otherwise read as a wide eye. A clean eye therefore reads 624/625 = 0.9984 UI at 625 ps. Every slot must lie inside the file (within 1 fs), or the command fails.

Note that eye_mv measures the opening and not where vref sits in it. eye_mv is negative when the lowest one is below the highest zero. A bit can still be wrong with eye_mv positive if vref is outside the opening, so always check eye_errors as well.

### Bit compare

```
dobbit-meas bits --file lane_q.txt --threshold 0.9 --list --expect 'v(q0)@1.2345e-07=1' 'v(q1)@1.2345e-07=0'
```

Each expectation is NAME@TIME=BIT. The vector is interpolated at TIME and reads as 1 when it is above `--threshold`. Expectations can also come from `--expect-file` (one a line, blank lines and `#` comments skipped), and both sources can be mixed. With `--list` each mismatch goes to stderr with the level that was read.

### Energy

```
dobbit-meas energy --file lane_supply.txt --voltage 1.8 --current 'i(vdd)' 'i(vddio)' --from 20e-9 --to 60e-9 --bits 64
```

ngspice gives a source current that is negative while the source delivers power, so the delivered power is -v i. We integrate it over [from, to] by the trapezoidal rule for each listed current and add the results. The window ends are interpolated, and the samples in between are used as they are. For example, a steady -10 mA at 1.8 V over 10 ns gives 180 pJ.

## Stimulus

`prbs7 --count N [--seed S]` prints N bits of x^7 + x^6 + 1 as one string. Each new bit is x[n-6] xor x[n-7], the seed holds the seven bits before the first one (newest in bit 0), and S may be decimal or hex from 1 to 0x7F. The default seed 0x7F starts `0000001000001100001010001111001` and repeats every 127 bits. Another seed gives the same sequence, shifted.

`pwl --bits BITS --t0 T --ui UI --edge TR --low V0 --high V1 [--hold-before V] [--hold-after V]` prints `time value` pairs, one a line, for an ngspice PWL source. Bit k holds its level between its boundaries, and each change is a linear ramp of TR from level to level centred on the boundary t0 + k UI. Before t0 the level is `--hold-before` (by default the first bit) and after the last bit it is `--hold-after` (by default the last bit). TR must be shorter than a UI, and t0 must be at least TR/2 so that no point falls before time 0. For example, `--bits 01 --t0 1e-9 --ui 625e-12 --edge 60e-12 --low 0 --high 1.8` gives:

```
9.7e-10 0
1.595e-09 0
1.655e-09 1.8
2.28e-09 1.8
```
