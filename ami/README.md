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
make -C ami test       # pytest of ami/ through pyibis-ami
```

The tests need `pyibis-ami` (10.1.0 runs on Python 3.11), and `test_board_files.py` needs strace.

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
UI. At the trained release codes W is 479.3, 620.0 and 502.2 ps at tt_25c_1v80, ss_125c_1v71 and
ff_m40c_1v89 (the parameter files in `tests/cases`), all below the 625 ps UI. Where W is longer, a
single bit is boosted for its whole length and the next edge starts a new boost, which no linear
filter holds. Init then still returns the linear part, says so in its message, and GetWave holds the
exact driver. A boost held to the next edge is a gain of 1 + 2c.

## Parameters

| parameter | library default | meaning |
|---|---|---|
| `params_file` | `dobbit_tx_typ.txt` | block figures and trained codes of one corner |
| `pullup_code` | `trained_pcode` of the file | pull-up trim code of every leg (0 to 63) |
| `pulldown_code` | `trained_ncode` of the file | pull-down trim code of every leg (0 to 63) |
| `release_code` | `trained_release` of the file | boost release code (0 to 7), which picks the boost width |
| `boost_pairs` | set bits of `trained_pairs` | boost pairs enabled (0 to 4), 0 for no boost |

A board tool gets every value from `dobbit_tx.ami`, where each one has the IBIS-AMI
`(Format Corner typ min max)`, so it follows the simulation corner in step with the columns of
`dobbit.ibs`. The three parameter files are the block measurements that `make ibis` took at each
column's corner, with the codes that the logic trained on the link model from those figures:

| column | corner | parameter file |
|---|---|---|
| typ | tt_25c_1v80 | `dobbit_tx_typ.txt` |
| min | ss_125c_1v71 | `dobbit_tx_min.txt` |
| max | ff_m40c_1v89 | `dobbit_tx_max.txt` |

`ibis/make_ibis.py` writes these files and `dobbit_tx.ami`, so none of them is edited by hand. The
board team gets `dobbit.ibs`, `dobbit_tx.ami`, the three parameter files and
`build/ami/libdobbit_ami.so` in one folder. A relative `params_file` is taken from the folder that
holds the library. The trained codes are `trained_*` lines of the parameter file (written by
`model/trained_params.py`, the same format as `tests/cases/params_*.txt`), and `trained_pairs` is
the pair mask that the logic sets, so the library counts its set bits.

The block figures are read and checked exactly as `dobbit_model` reads them. Init fails (returns 0)
with a message naming the file and the folder when the file is missing, garbled or lacks a figure,
or records no trained code for a code that the parameter string leaves out. It also fails for a
code out of range, a value that is not an integer, an unknown lower-case parameter name or a
malformed parameter string. Names that start with a capital letter are the IBIS reserved ones and
are passed over. After a failed Init, GetWave returns 0 and fills the wave with NaN, so that a caller
that does not look at the return codes still sees no waveform.

## Reference and tests

`tx_reference` drives the link model's `TxDriver` directly with a bit pattern placed at whole UIs
and writes, sample by sample, the launched wave over the main wave of its side (averaged over 1000
points a sample), the far-pad waveform built as `Link` builds it from `write_step_far`, and the
far-pad responses of one rising edge with and without the boost. `--edge-ps` gives both the rising
and the falling edge the same 20 to 80% time, which makes the unboosted channel linear.

`test_ami.py` loads the library through pyibis-ami's `AMIModel` and `AMIModelInitializer` and
checks it as follows.

- The `.ami` file parses with pyibis-ami's parser without errors or warnings, every model-specific
  value has Format Corner, and each column selects its own parameter file with the codes that the
  file records. The column files record the same codes as `tests/cases`.
- On round figures (`tests/cases/ami_params_round.txt`: 200 ohm legs pulling up and 300 ohm pulling
  down, so a boost of 1.5 and 1.667), GetWave is compared with the boost worked out by hand at a
  width of 500 ps, 800 ps and one held to the next edge. Init is compared with a filtered unit
  impulse worked out by hand.
- On the three parameter files of `tests/cases` with the codes that they record, GetWave is
  compared with the reference's launched wave, and the stimulus split into three-bit calls must
  give the same output. The step of Init's output for the channel's own impulse is compared with
  the model's boosted edge at the far pad, and GetWave's output through that impulse with the
  model's far-pad waveform of a PRBS7 pattern.
- With no codes given, the library takes those of the file beside it. The round file records
  release 1 and the pair mask 0011, so the boost is 1.333 pulling up and 1.429 pulling down for
  800 ps.
- A missing, garbled or incomplete parameter file, a code neither given nor recorded, and bad AMI
  parameters must fail.

`test_board_files.py` copies what a board team gets (`dobbit.ibs`, the library under the name that
the `.ibs` file gives, the `.ami` file it names and the three parameter files) into an empty folder.
A separate Python process, isolated from the project's paths, loads the driver model from there
with pyibis-ami and runs Init and GetWave at each column. Each column must report its own corner's
file and codes, the three outputs must differ, and strace must show that no file of the project was
opened. With one parameter file removed, that column must fail and the other two must still run.
`tests/test_cases.py` checks that the link model trains on every column file, and on every file of
`tests/cases`, to exactly the codes that the file records.

The largest differences printed by `pytest -s ami` on the parameter files in `tests/cases` (written
by `make cases` from `signoff sim signoff/dobbit.toml model` at each corner on the cells of commit
3a641dd), all from the model:

| corner | codes | GetWave against the launched wave | Init against the far-pad edge | GetWave through the channel against the far pad |
|---|---|---|---|---|
| tt_25c_1v80 | 31, 29, release 0 | 7.4e-5 | 2.1e-5 of the step | 5.3e-4 of half the swing |
| ss_125c_1v71 | 43, 46, release 0 | 2.4e-5 | 1.5e-4 of the step | 3.1e-3 of half the swing |
| ff_m40c_1v89 | 20, 13, release 1 | 5.2e-5 | 5.3e-5 of the step | 1.2e-3 of half the swing |

The first column is the reference's averaging over 1000 points. The far-pad differences come from
the pull-up and pull-down main waves, which differ by 0.1 to 0.5% at these codes while the AMI
stimulus is symmetric. With the output scaled by each side's main wave, they fall below 1e-4. The
tests allow 2e-3, 5e-3 and 5e-3, and a one-sample shift of the edges, a swapped sign or side, or a
boost twice too strong each fails several of them.

## What it leaves out

- The delay between the main edge and the boost turning on, as the link model does.
- The difference between the pull-up and pull-down main waves, which belongs to the IBIS buffer.
- Edges inside a sample: the stimulus is read as a digital waveform.
