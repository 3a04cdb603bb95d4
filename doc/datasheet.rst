Dobbit DQ PHY
=============

Dobbit is one DQ bit of a DDR3-style controller PHY for a SKY130 1.8 V chip. It writes and reads
at 1.6 Gb/s (UI = 625 ps) over a 50 ohm board channel with about 10 dB of loss at 800 MHz, and
takes one forwarded strobe (DQS) for reads. The IP is an analog macro (driver, pad monitor, boost
latch, receiver, strobe delay line, calibration replicas and bias) and synthesisable logic that
calibrates the driver, trains the receiver and moves data between the 100 MHz controller clock
and the pad.

The driver is source-series terminated and segmented into 200 ohm legs: four main legs give the
50 ohm output, and four pairs of boost legs switch on at each data edge. The pad's own monitor
compares the pad with Vref and releases the boost once the pad has crossed, after a release delay
that the logic picks from a ring oscillator, so the boost lasts 0.7 to 1.0 UI over process, supply
and temperature. Reads pass DQ through a copy of the strobe path and are sampled by two StrongARM
slicers on the edges of the trained, delayed and gated strobe.

Every figure in this datasheet names its source: the link model (a bit-by-bit C++ simulator on
figures measured from the transistors at the same corner), the schematic (transistors with
junction areas and estimated wire loads), or the extracted layout (the pad monitor and the boost
latch, capacitance only). No compliance with a memory standard is claimed, and the channel is the
project's own model.

Block diagram
-------------

::

   wdata (wclk) -> tx_gear 16:8 -> ser2 x4 -> ser4 -din-+-> 4 main legs (200 ohm each) ---------+
     ck0 -> ckdiv -> clk200        ck0..ck270           +-> bstlatch -> 4 boost pairs          |
                        relring -> rel_cal      padmon <- pad, vref --^ (release)             |
                                                                                              +== DQ pad
   rdata (wclk) <- rx_gear <- FIFO (clk4d) <- deser4 x2 <- slicers <- dlymatch <- rxstrobe (DQ copy)
                        clk4, clk4d <- rxdiv <- outb_b   outa, outa_b --^
                                    dly (7-bit) <- rxstrobe (gated) <- DQS pad
   zq_cal -> replica legs, zqswap, slicer <- zq pin (200 ohm to ground)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
   * - typical (``tt_25c_1v80``)
     - typical
     - 1.80 V
     - 25 C
   * - slow (``ss_125c_1v71``)
     - slow
     - 1.71 V
     - 125 C
   * - fast (``ff_m40c_1v89``)
     - fast
     - 1.89 V
     - -40 C

The crossed corners (slow devices cold, fast devices hot, and both with low and high poly) are
reported in ``doc/corners.rst``, with the figures that miss there.

Ports of the analog macro
-------------------------

The macro is ``lane`` in ``lane/lane.spice`` plus the calibration replicas ``zqcal`` in
``lane/zqcal.spice`` and the release ring ``relring``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - direction
     - function
   * - ``dq``, ``dqs``
     - inout, in
     - data pad and strobe pad
   * - ``d0`` to ``d7``
     - in
     - eight write bits a clk200 period, from the logic
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - in
     - 400 MHz quadrature clocks for the serialiser
   * - ``oe``, ``en``
     - in
     - main legs on, boost enable
   * - ``s0`` to ``s3``, ``r0`` to ``r2``
     - in
     - boost pairs on, release code
   * - ``p0`` to ``p5``, ``n0`` to ``n5``
     - in
     - pull-up and pull-down trim codes of every leg
   * - ``term``, ``termdqs``
     - in
     - read termination of DQ and DQS (100 ohm to each rail)
   * - ``gate``, ``rxen``
     - in
     - read gate of the strobe, enable of the strobe divider
   * - ``c0`` to ``c6``
     - in
     - strobe delay code
   * - ``v0`` to ``v4``
     - in
     - receive Vref code
   * - ``rq0`` to ``rq3``, ``fq0`` to ``fq3``
     - out
     - rise and fall nibbles of the deserialisers
   * - ``clk4``, ``clk4d``
     - out
     - strobe-domain clock and its delayed copy that writes the FIFO
   * - ``zq``, ``zq_en``, ``zq_sel``, ``zq_swap``, ``zq_clk``, ``zq_q``, ``zq_qb``
     - mixed
     - calibration pin (200 ohm to ground) and the replica comparator
   * - ``relring_en``, ``relring``
     - in, out
     - release ring enable and its divided output
   * - ``iref``, ``vref``
     - in
     - bias current and Vref (vdd/2)
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Ports of the logic
------------------

The logic is ``dobbit_phy`` in ``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - port
     - direction
     - function
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``wclk``
     - in
     - 100 MHz controller clock
   * - ``clk200``, ``clk200_b``, ``ck0`` to ``ck270``
     - in
     - clocks from the macro's divider and the PLL phases
   * - ``wr_req``, ``wdata[15:0]``
     - in
     - write request and 16 bits a wclk cycle
   * - ``rd_req``, ``rdata[15:0]``, ``rdata_valid``
     - in, out
     - read request and read data on wclk
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``, ``reg_rdata[7:0]``
     - in, out
     - register port on wclk
   * - macro controls
     - out
     - ``d``, ``oe``, ``en``, ``term``, ``termdqs``, ``s``, ``r``, ``p``, ``n``, ``c``, ``v``,
       ``gate``, ``rxen``, ``rd_cmd``, ``dqs_d``, ``dqs_oe``, ``zq_*``, ``zp``, ``zn``,
       ``relring_en``
   * - macro returns
     - in
     - ``clk4``, ``clk4d``, ``rq``, ``fq``, ``zq_q``, ``zq_qb``, ``relring``

Registers
---------

Registers are written on wclk. Every code reaches the macro through a shadow copy that is only
taken while no write burst and no read gate is active, so a code never changes under a burst.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - address
     - name
     - contents
   * - 0
     - CTRL
     - bit 0 starts calibration (repeat it after the die temperature changes), bit 1 starts
       training (calibration included), bit 2 PRBS7 mode, bit 3 boost enable (1 after reset)
   * - 1
     - STATUS
     - bit 0 done, 1 zq time-out, 2 training time-out, 3 PRBS lock, 4 busy, 7:5 failed step
       (1 calibration, 2 release, 3 gate, 4 strobe delay, 5 Vref, 6 re-centre, 7 read offset)
   * - 2, 3
     - PCODE, NCODE
     - 6-bit trim codes of the pull-up and pull-down (32 after reset), writable as overrides
   * - 4
     - BOOST
     - write: bits 2:0 boost pairs (0 to 4, larger values read as 4), bits 5:3 release code;
       read: the relring count of the last release calibration
   * - 5, 6
     - DLY, VREF
     - 7-bit strobe delay code and 5-bit Vref code, writable as overrides
   * - 7
     - GATE
     - read gate position (coarse count, half-period bit and phase)
   * - 8
     - RDLAT
     - bits 2:0 bit slip, 7:3 FIFO read offset
   * - 9
     - ERRCNT
     - PRBS7 error count, saturating; a write clears it

Operation
---------

After reset the controller writes CTRL bit 1. The logic then runs, in order:

1. Driver calibration. The pull-up replica is searched against the 200 ohm resistor at the zq
   pin, twice with the comparator inputs swapped, and the two codes are averaged. The pull-down
   is then searched against a copy of the calibrated pull-up in the same way. Each step takes a
   majority of four decisions. A code that reaches an end of its range, or a comparator that
   never decides (no resistor), sets the zq time-out and leaves the codes as they were (the
   reset codes after reset). The codes are held until calibration runs again. A code found at
   one end of the temperature range can leave the driver outside 45 to 55 ohm at the other end,
   so the controller must repeat calibration (CTRL bit 0) after the die temperature has changed.
   CTRL bit 0 runs this step and the release calibration, without read training. While it runs,
   STATUS shows busy and the write and read port takes no request.
2. Release calibration. The logic counts relring edges for 512 wclk cycles and maps the count to
   the release code, so a slow die gets a shorter release delay.
3. Read training. The read gate is found in the strobe preamble, the strobe delay is set halfway
   between both edges of the first whole eye, Vref is centred, the strobe is centred again, and
   the FIFO read offset is set. Each step has a time-out, and STATUS names the step that failed.

Writes leave the 16 bits of a wclk cycle through the 16:8 gearbox, the four 2:1 serialisers and
the 4:1 serialiser. One phase search picks the clk200 edge that takes each word, mid-way between
wclk edges, and holds it from shortly after reset, so the write latency never moves. The main
legs are on for the burst only, and the boost fires on each data edge while ``en`` is high. The
write strobe comes from the logic with its own driver enable ``dqs_oe``, registered on clk200_b as
``oe`` is, which drives DQS low for about 4 UI before the first strobe edge (at least 2 UI at
every corner, own row write_preamble on the link model). Reads open the gate in the preamble. Both slicer outputs are shifted
into their deserialisers by a fixed-delay copy of the strobe edge that made them, each nibble is
written into the strobe-side FIFO on ``clk4d``, and the logic reads it on wclk at the trained
offset.

The boost can be disabled (CTRL bit 3 low) or narrowed to fewer pairs (BOOST). PRBS7 mode sends
and checks the PRBS7 pattern on every burst and counts errors in ERRCNT. Every code can be
overridden through its register after training.

Characteristics
---------------

Figures of the lane and the model come from one ``signoff run signoff/dobbit.toml`` in a clean
clone of commit 30b2d9d (the sign-off run of CI), except where a row names another run. In that
run the pad monitor and the boost latch were simulated from their extracted layouts and every
other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure (limit)
     - typical
     - slow
     - fast
     - source
   * - PRBS7 errors on transistors, 128 bits written and read (0)
     - 0
     - 0
     - 0
     - lane, schematic and extracted
   * - far-pad write eye height (at least 300 mV)
     - 397.2 mV
     - 404.8 mV
     - 448.9 mV
     - lane
   * - far-pad write eye width (at least 0.6 UI)
     - 0.803 UI
     - 0.802 UI
     - 0.810 UI
     - lane
   * - read eye at the controller pad at the trained sampling point
     - 287.9 mV, 0.658 UI
     - 270.1 mV, 0.648 UI
     - 308.5 mV, 0.654 UI
     - lane
   * - energy, writes and reads with both terminations (at most 40 pJ/bit at typical)
     - 19.15 pJ/bit
     - 16.85 pJ/bit
     - 22.34 pJ/bit
     - lane
   * - write plus read latency (at most 4 wclk)
     - 3.266 wclk
     - 3.283 wclk
     - 3.252 wclk
     - model
   * - errors in 1,000,064 PRBS7 bits (0)
     - 0
     - 0
     - 0
     - model
   * - error-rate estimate, log10, statistical eye (2 mV rms noise, 10 ps rms strobe jitter against its data)
     - -32.99
     - -45.99
     - -36.32
     - model, an estimate
   * - driver pull-up after calibration at -40 C and 125 C (45 to 55 ohm)
     - 49.87, 50.25 ohm
     - 50.73, 50.46 ohm
     - 49.23, 48.78 ohm
     - zcal bench, schematic
   * - driver pull-down after calibration at -40 C and 125 C (45 to 55 ohm)
     - 50.04, 50.64 ohm
     - 50.74, 50.55 ohm
     - 49.58, 48.99 ohm
     - zcal bench, schematic
   * - slicer with data amplifier at +-60 mV, wrong decisions in 20 mismatch samples (0)
     - 0
     - 0
     - 0
     - slicer bench, schematic
   * - largest strobe delay step (at most 30 ps)
     - 19.8 ps
     - 23.9 ps
     - 17.1 ps
     - dly bench, schematic
   * - strobe delay range (at least 650 ps)
     - 1177 ps
     - 1562 ps
     - 928 ps
     - dly bench, schematic
   * - pad monitor delay at 100 mV overdrive (at most 150 ps)
     - 120.6 ps
     - 142.6 ps
     - 97.7 ps
     - monitor bench, extracted
   * - boost width at the release code the logic picks (0.7 to 1.0 UI)
     - 0.736 UI
     - 0.983 UI
     - 0.921 UI
     - loop bench, extracted
   * - release ring period (at least 22 ns)
     - 52.4 ns
     - 68.9 ns
     - 42.2 ns
     - relring deck of the loop bench, schematic

The monitor delay comes from the monitor configuration (``signoff/padmon.toml``) of the same CI
run. The latch was resized in commit f2816f7 to hold the boost window at the slow corner. In the
sign-off run of commit 6be6829 the earlier latch gave 0.836, 1.120 and 0.959 UI with a monitor
delay of 106.5, 128.9 and 81.8 ps, and a write eye of 433.7, 405.9 and 459.2 mV.

Energy
------

The lane's figure above is the supply energy of a whole write and read-back, divided by the bits.
The parts below come from the block measurements of the model bench in the same CI run (the
monitor and latch extracted), which feed the model's energy per event.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - part (pJ/bit)
     - typical
     - slow
     - fast
   * - write: driver with boost, into the terminated line
     - 11.20
     - 10.22
     - 12.76
   * - write: serialisers and clock divider
     - 0.48
     - 0.45
     - 0.52
   * - read: DQ and DQS termination
     - 19.75
     - 17.85
     - 21.67
   * - read: Vref DAC
     - 0.16
     - 0.12
     - 0.20
   * - read: strobe path, data amplifier, slicers
     - 1.66
     - 1.30
     - 2.07
   * - read: deserialisers and divider
     - 0.45
     - 0.42
     - 0.49
   * - write total, read total
     - 11.67, 22.01
     - 10.67, 19.69
     - 13.28, 24.43

The termination dominates reads, because both DQ and DQS hold 100 ohm to each rail for the whole
burst. The lane's measured figure lies above the mean of the two totals (16.8 pJ/bit at typical)
because it also holds the bias, the turnaround and the idle clocks of the run.

Latency
-------

Latency is counted by the model over eight arrival phases of the read data against wclk, and the
worst of each direction is given (model bench of the same CI run). The flight time on the
board is left out.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - part
     - typical
     - slow
     - fast
   * - ck0 launch edge to bit 0 at the near pad (serialisers and driver)
     - 5602 ps
     - 5774 ps
     - 5461 ps
   * - write: wclk edge taking wr_req to the centre of bit 0 at the pad
     - 0.774 wclk
     - 0.791 wclk
     - 0.760 wclk
   * - read: centre of bit 0 at the pad to rdata_valid on wclk
     - 2.492 wclk
     - 2.492 wclk
     - 2.492 wclk
   * - sum (at most 4 wclk)
     - 3.266 wclk
     - 3.283 wclk
     - 3.252 wclk

Area
----

The two drawn blocks are measured from their layouts. The other cells are not drawn, and their
areas are estimates from their device area (gate plus source and drain diffusion of every
transistor, and the body of every resistor and MIM capacitor), scaled by the ratio of drawn area
to device area of the drawn blocks: 1.49 for the pad monitor, which is mostly resistor, and 10.33
for the boost latch, whose wiring dominates. The low estimate takes 1.49 for everything, the high
one 10.33 for transistors and 1.49 for passives. ``make area`` prints the table, here on the
cells and layouts of commit f2816f7.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - part
     - count
     - area (um2)
     - source
   * - pad monitor (``padmon``)
     - 1
     - 387
     - drawn, 20.00 x 19.36 um
   * - boost latch (``bstlatch``)
     - 1
     - 6528
     - drawn, 63.37 x 103.02 um
   * - driver legs (``drv_leg``: 12 on DQ, 2 on DQS, 3 replicas)
     - 17
     - 306 to 1799 each
     - estimate
   * - Vref DAC (``vrefdac``), mostly its resistor ladder
     - 1
     - 6379 to 7232
     - estimate
   * - bias (``bias``) with its 0.8 pF MIM decoupling
     - 1
     - 1677 to 8059
     - estimate
   * - every other cell (delay line, strobe amplifiers, slicers, serialisers, deserialisers,
       dividers, relring, zqswap)
     - 18
     - 2616 to 16,315 together
     - estimate
   * - analog macro in all
     - 39
     - 22,800 to 69,100
     - drawn and estimate
   * - logic (``dobbit_phy``), standard cells without fill, decap and taps
     - 4165
     - 45,496
     - routed by the flow (see Logic)

The pads and their ESD are not part of the IP.

Logic
-----

The logic is synthesised, placed and routed on the kit's stock OpenROAD flow (platform
sky130hd) by ``flow/run_flow.sh``, and timed on the routed layout at the slow
(``ss_100C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners with a 5% derate. No 1.71 V
library exists, so the slow corner is taken at 1.60 V and 100 C. ``flow/dobbit.sdc`` gives the
reason for every constraint, including the read gate's retiming chain, whose hops are timed as
ordinary single-cycle paths, and the analog interface, whose delays come from the transistor
benches.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure (limit)
     - value
     - run
   * - worst setup slack, slow and fast (at least 0)
     - +0.083 ns (slow), +0.250 ns (fast)
     - flow bench of the CI run of 30b2d9d
   * - worst hold slack, slow and fast (at least 0)
     - +0.174 ns
     - same run
   * - detailed-route violations (0)
     - 0
     - same run
   * - antenna violations (0)
     - 0
     - same run
   * - standard cells, area without fill, decap and taps
     - 4471 cells, 47,624 um2
     - same run
   * - run time
     - 19 minutes on 4 cores, sharing the machine with the other benches
     - same run

Every path meets its constraint at both corners. The serialiser inputs are held to the latest
launch that ser2 still takes, 2513 ps after the clk200 rise at slow devices, -40 C and 1.71 V
(``benches/txser_window.py``, schematic). clk200 and clk200_b carry ckdiv's measured delay as
source latency, every output carries the input charge of the analog pins it drives
(``flow/port_loads.sdc``), and ``dqs_oe`` is timed as a driver enable with ``oe``. The worst setup
path at the slow corner ends at the termination enables ``term`` and ``termdqs``.

IBIS and IBIS-AMI
-----------------

``ibis/dobbit.ibs`` describes the DQ pin for board and package simulation, and is generated by
``make ibis`` from ngspice sweeps of the pin's transistors at each corner's calibrated codes
(``ibis/README.md``). Its typ, min and max columns are the typical, slow and fast corners. The
selector ``DQ`` holds the driver ``dobbit_dq_drv`` (four main legs, boost legs off), the input
``dobbit_dq_in`` and the terminated input ``dobbit_dq_odt``. C_comp holds a 200 fF estimate of
pad and ESD, and the clamp tables are the legs' drain junctions, because no ESD is part of the IP.

The ``ibis`` bench of the sign-off run compares the model, turned into a behavioural subcircuit by
``ibis/ibis_to_spice.py``, with the transistor pin on a 64-bit PRBS7 write through the channel
into the bench DRAM. The figures below come from ``signoff sim signoff/dobbit.toml ibis``, one run
a corner on the cells of commit 4258af3 (schematic, the pad monitor extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - typical
     - slow
     - fast
   * - pull-up and pull-down codes found by calibration on the model
     - 31, 29
     - 43, 46
     - 20, 13
   * - pull-up and pull-down at vdd/2
     - 49.81, 49.83 ohm
     - 50.44, 51.04 ohm
     - 49.25, 49.59 ohm
   * - C_comp, driver off, with the 200 fF pad estimate
     - 940.9 fF
     - 997.9 fF
     - 875.0 fF
   * - edges into the 50 ohm fixture, rising and falling, 20 to 80%
     - 70.8, 73.7 ps
     - 102.7, 117.6 ps
     - 51.9, 46.2 ps
   * - IBIS against transistors at the far pad, share of swing (at most 10%)
     - 0.52%
     - 0.82%
     - 0.28%

``build/ami/libdobbit_ami.so`` with ``ami/dobbit_tx.ami`` is the transmitter's IBIS-AMI model
(``ami/README.md``). It is built from the link model's own equations, so a channel simulator sees
the boost that the link model trains on. The IBIS buffer carries the main legs and the AMI model
adds the boost. Its parameters are the trim codes, the release code and the boost pairs. It
reads the block figures of a corner from one parameter file for each IBIS column
(``ami/dobbit_tx_typ.txt``, ``_min`` and ``_max``), which ``make ibis`` writes from the same
corner runs as the tables, with the codes that the logic trained there recorded in them. The
``.ami`` file selects the column's file and codes with ``Format Corner``, so a channel simulator
running the min column gets the slow corner's codes and boost. A board team receives
``dobbit.ibs``, ``dobbit_tx.ami``, the library and the three parameter files, and
``ami/test_board_files.py`` runs all three columns through pyibis-ami from a folder that holds
only those files. The driver model carries its timing test load (50 ohm to vdd/2, Vmeas at
vdd/2). The tests also compare the library with the model's own result for the same bits.
AMI_Init is exact while the boost lasts at most 1 UI, and AMI_GetWave is exact at every boost
width.

Byte lane
---------

``dobbit_byte`` (``rtl/dobbit_byte.sv``) puts eight DQ bits on one DQS. Calibration, the read
gate, the strobe delay and Vref are shared and trained on DQ0 as in the single bit. Each bit then
gets a read deskew code in its receive path, and a write deskew code in front of its driver, with
one more write code on DQS. All three stages step 6.25 ps over 64 codes. They are carried by the
link model as a delay per code and are not built as transistors, and the transistor lane is one
bit. Registers 0 to 9 are those of the single bit. The byte adds the following registers, on a
6-bit address.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - address
     - name
     - contents
   * - 10, 11
     - DESKEW_TIMEOUT, DESKEW_FAILED
     - read deskew flag of each bit, and the step's failure
   * - 12, 13
     - WDESKEW_TIMEOUT, WDESKEW_FAILED
     - write deskew flag of each bit, and the step's failure (bit 0 no eye found, bit 1 a middle
       clamped at code 63)
   * - 14
     - WDQS
     - DQS write code
   * - 16 to 23
     - DESKEW0 to DESKEW7
     - read deskew code of each bit
   * - 24 to 31
     - ERRCNT0 to ERRCNT7
     - PRBS7 error count of each bit
   * - 32 to 39
     - WDESKEW0 to WDESKEW7
     - write deskew code of each bit

The link model trains the byte with board skews (DQ trace less DQS trace) of +10, -95, +60, -40,
+100, -70, +25 and -15 ps on DQ0 to DQ7, and then runs 1,000,064 PRBS7 bits on each bit, writes
and reads together. The figures below come from ``build/model/dobbit_byte_model`` of commit 4258af3 and its logic
bench, on the parameter files in ``tests/cases``, which were measured from the schematic before the pad
monitor and latch were drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (model)
     - typical
     - slow
     - fast
   * - errors in 8 x 1,000,064 bits
     - 0
     - 0
     - 0
   * - worst write margin at the DRAM, before and after write deskew
     - 25.3, 134.4 mV
     - 24.2, 126.6 mV
     - 26.9, 142.2 mV
   * - arrival spread at the DRAM, before and after write deskew
     - 195, 5.0 ps
     - 195, 5.0 ps
     - 195, 2.5 ps
   * - residual read skew at the slicers
     - 7.5 ps
     - 11.25 ps
     - 12.5 ps

Write deskew centres each bit in time, as a DDR3 controller does. The write eye at the DRAM peaks
about 15 ps before its middle, so DQ0, which the board already put near that peak, ends 14 mV
below its untrained margin at typical while the worst bit gains 109 mV. A bit outside the deskew
range (DQ5 400 ps early) is flagged alone, in both time-out registers, and the other seven bits
train and run without errors.

Loss margin
-----------

The specification's channel loses 10 dB at 800 MHz. To see how much more loss the lane takes, the
link model was run on channels of 8 to 14 dB in 1 dB steps at each corner. Each channel is fitted by
``chan/fit.py --loss-db`` with the same 6 to 4 split between skin and dielectric loss and the same
0.8 ns flight time. The block figures are the ones measured from the schematic at each corner
(``tests/cases/params_CORNER.txt``), and only the channel step responses are measured again on each
netlist. Every point trains the link through the logic and runs 1,000,064 PRBS7 bits.

The link trains at every loss and corner. The far-pad write eye holds its 300 mV up to 11 dB at
every corner, so **the largest loss is 11 dB, 1 dB above the specification's channel**. At 11 dB the
typical corner keeps only 303.8 mV. From 13 dB on the long run has write errors, while the reads
stay free of errors up to 14 dB. The figures come from ``make loss-sweep`` (``model/loss_sweep.py``)
on commit 5f68802. They are link-model figures on block figures from the schematic, not
transistor lane runs. One transistor lane run at 12 dB and typical (``make lane-loss12`` on
commit 9b57bec, schematic with the drawn monitor and latch extracted) carried its 128 bits without an error with a write eye of
268 mV, against the model's 265.3 mV with every block measured on that channel.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - route loss at 800 MHz
     - far-pad write eye, tt, ss, ff (mV)
     - worst read margin at the trained point, tt, ss, ff (mV)
     - errors in 1,000,064 bits, tt, ss, ff
   * - 8 dB
     - 513.1, 511.7, 554.3
     - 178.7, 153.5, 194.4
     - 0, 0, 0
   * - 9 dB
     - 439.2, 443.6, 477.0
     - 153.1, 147.8, 165.9
     - 0, 0, 0
   * - 10 dB
     - 369.6, 378.0, 416.0
     - 129.9, 121.3, 121.1
     - 0, 0, 0
   * - 11 dB
     - 303.8, 333.4, 350.2
     - 101.4, 96.3, 93.4
     - 0, 0, 0
   * - 12 dB
     - 263.2, 275.9, 269.6
     - 69.4, 66.1, 72.2
     - 0, 0, 0
   * - 13 dB
     - 207.2, 222.2, 207.8
     - 29.0, 30.2, 41.5
     - 1967, 0, 0
   * - 14 dB
     - 131.0, 150.0, 150.4
     - 14.1, 13.6, 14.1
     - 3936, 3936, 1967

The read margin is the worst noiseless margin at the slicer at the trained sampling point, over
the long run's first 127 bursts. The 10 dB row is the specification's channel, and its write
eyes are the model write eyes of the sign-off run.

.. image:: plots/loss_margin.png
   :alt: write eye and read margin against channel loss, link model

Plots
-----

.. image:: plots/write_eye.png
   :alt: far-pad write eye at typical, transistor lane

.. image:: plots/read_eye.png
   :alt: controller-pad read eye at typical, transistor lane

.. image:: plots/model_margins.png
   :alt: margin scan at typical, link model

.. image:: plots/bathtub.png
   :alt: bathtub at typical, link model statistical eye

.. image:: plots/model_training.png
   :alt: training trace at typical, link model

.. image:: plots/channel_loss.png
   :alt: channel loss

.. image:: plots/padmon_layout.png
   :alt: pad monitor layout

.. image:: plots/bstlatch_layout.png
   :alt: boost latch layout

The eyes, the margin scan, the bathtub and the training trace come from the typical runs of the clean-clone
sign-off run of commit 30b2d9d (``make plots``). The channel loss is an AC run of the channel
deck, 10.0 dB at 800 MHz.

Open items
----------

Every figure that is not met, and every part that is not built, is listed in ``signoff/pending``
and printed by CI. At the time of writing these include the din-to-boost turn-on budget, the transmit side's
crossed corners of ``doc/corners.rst`` (the leg's linearity and pad edge and the drawn monitor at
slow devices and -40 C), the transistor lane's reads on a 12 dB channel, the byte lane's deskew
stages, which are not built as transistors, and CI's 30 minute aim.
