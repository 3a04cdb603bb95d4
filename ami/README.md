# IBIS-AMI transmitter

`libdobbit_ami.so` is the DQ transmitter as an IBIS-AMI model. It is built from the link model's own
equations (`model/src/params.cpp` and `analog.cpp`), so the boost that a channel simulator sees is
the one the link model trains on: the boost width is read from the release code's entry of
`boost_width_ps`, and the boost of each side is `(Z0 + Rm) / (Z0 + Rb)`, with the main and boosted
impedances taken from the leg table at the trim codes. The IBIS buffer carries the main driver's
swing and edges, and the AMI model adds only the boost on top, so the buffer's waveforms must be
those of the main legs.

```
make -C ami            # build/ami/libdobbit_ami.so and build/ami/tx_reference
make -C ami test       # pytest of ami/test_ami.py through pyibis-ami
```

The tests need `pyibis-ami` (10.1.0 runs on Python 3.11).

## AMI_GetWave

GetWave runs the link model's `TxDriver` on the stimulus. Sample n stands for the time from n dt to
(n + 1) dt, and a change of sign at sample n is a data edge at n dt. We hand every edge to the
driver, which switches the boost on and releases it after the boost width, as it does in the link
model, and a repeated bit leaves the boost alone. Each output sample is the stimulus times the
launched wave over the main launched wave of its side, averaged over the sample, so a ±0.5
stimulus comes out as ±0.5 on the main legs and as ±0.5 times the boost of its side while boosted.
The driver's state is carried from one call to the next, and it starts settled on the first
sample's bit.

A release code whose width was measured as -1 (no release seen) holds the boost until the next
edge, so the whole wave is boosted.

## AMI_Init

Init filters every row of the impulse matrix by the linear part of the boost,

    y(t) = (1 + c) x(t) - c x(t - W)

with W the boost width and c half the mean boost of both sides less one. This is the driver itself
for every pattern whose runs are at least W long, which means every pattern while W is at most one
UI. Where W is longer (0.637 ns at ss_125c_1v71 on the parameter files in `tests/cases`), a single
bit is boosted for its whole length and the next edge starts a new boost, which no linear filter
holds. Init then still returns the linear part, says so in its message, and GetWave holds the
exact driver. A boost held to the next edge is a gain of 1 + 2c.

## Parameters

| parameter | default | meaning |
|---|---|---|
| `params_file` | `params.txt` | block figures of one corner, as the link model reads them |
| `pullup_code` | 31 | pull-up trim code of every leg (0 to 63) |
| `pulldown_code` | 29 | pull-down trim code of every leg (0 to 63) |
| `release_code` | 0 | boost release code (0 to 7), which picks the boost width |
| `boost_pairs` | 4 | boost pairs enabled (0 to 4), 0 for no boost |

The codes are those the logic found on the model at tt_25c_1v80 in the sign-off run given in the
top-level README. A relative `params_file` is taken from the folder that holds the library, where
a kit ships the `.ami` file, the library and the block figures together. The file is read and
checked exactly as `dobbit_model` reads it. Init fails (returns 0) with a message naming the file
and the folder when the file is missing, garbled or lacks a figure, and also for a code out of
range, a value that is not an integer, an unknown lower-case parameter name or a malformed
parameter string. Names that start with a capital letter are the IBIS reserved ones and are passed
over. After a failed Init, GetWave returns 0 and fills the wave with NaN, so that a caller that does
not look at the return codes still sees no waveform.

## Reference and tests

`tx_reference` drives the link model's `TxDriver` directly with a bit pattern placed at whole UIs
and writes, sample by sample, the launched wave over the main wave of its side (averaged over 1000
points a sample), the far-pad waveform built as `Link` builds it from `write_step_far`, and the
far-pad responses of one rising edge with and without the boost. `--edge-ps` gives both the rising
and the falling edge the same 20 to 80% time, which makes the unboosted channel linear.

`test_ami.py` loads the library through pyibis-ami's `AMIModel` and `AMIModelInitializer` and
checks it as follows.

- The `.ami` file parses with pyibis-ami's parser without errors or warnings, and its defaults are
  the library's own.
- On round figures (`tests/cases/ami_params_round.txt`: 200 ohm legs pulling up and 300 ohm pulling
  down, so a boost of 1.5 and 1.667), GetWave is compared with the boost worked out by hand at a
  width of 500 ps, 800 ps and one held to the next edge. Init is compared with a filtered unit
  impulse worked out by hand.
- On the three parameter files of `tests/cases` with the codes found at each corner, GetWave is
  compared with the reference's launched wave, and the stimulus split into three-bit calls must
  give the same output. The step of Init's output for the channel's own impulse is compared with
  the model's boosted edge at the far pad, and GetWave's output through that impulse with the
  model's far-pad waveform of a PRBS7 pattern.
- A missing, garbled or incomplete parameter file, and bad AMI parameters, must fail.

The largest differences printed by `pytest -s ami` on the parameter files in `tests/cases`, all
from the model:

| corner | codes | GetWave against the launched wave | Init against the far-pad edge | GetWave through the channel against the far pad |
|---|---|---|---|---|
| tt_25c_1v80 | 31, 29, release 0 | 6.8e-5 | 2.3e-5 of the step | 5.5e-4 of half the swing |
| ss_125c_1v71 | 43, 46, release 0 | 1.0e-5 | 1.5e-4 of the step | 3.1e-3 of half the swing |
| ff_m40c_1v89 | 20, 13, release 1 | 2.0e-5 | 5.1e-5 of the step | 1.2e-3 of half the swing |

The first column is the reference's averaging over 1000 points. The far-pad differences come from
the pull-up and pull-down main waves, which differ by 0.1 to 0.5% at these codes while the AMI
stimulus is symmetric. With the output scaled by each side's main wave, they fall below 1e-4. The tests allow 2e-3, 5e-3 and 5e-3, and a one-sample shift
of the edges, a swapped sign or side, or a boost twice too strong each fails several of them.

## What it leaves out

- The delay between the main edge and the boost turning on, as the link model does.
- The difference between the pull-up and pull-down main waves, which belongs to the IBIS buffer.
- Edges inside a sample: the stimulus is read as a digital waveform.
