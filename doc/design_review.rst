Design review
=============

The plan was reviewed before design by reviewers who had no part in it, each hunting one kind of
failure with hand cases and small numeric estimates. No circuit was simulated in the review. The
table keeps each failing case, the fix made in the plan and the test or run that covers it now.
Where the part does not exist yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - serious
     - Strobe insertion (rxstrobe, delay line at code 0, clock buffers) estimated at 500 ps typical
       and 850 ps slow, past the 0.5 UI an edge-aligned strobe allows. Bit k is then sampled by the
       edge of bit k-1 and the first read bit is lost.
     - Insertion budgeted at 0.4 UI at slow. dly is a coarse tap multiplexer with fine loads, so
       code 0 passes one stage. Training centres on the failing gap between eyes less 0.5 UI.
     - ``dly`` bench prints ``insertion_ps``. The lane compares the first read bit (rise
       deserialiser, first load).
   * - DR-2
     - serious
     - The last read nibble needs strobe edges after the burst, so at most 56 of 63 read bits
       reach the outputs.
     - dly gives outb, a fixed 0.5 UI copy of the sampling edge, which shifts each decision and
       clocks rxdiv. Each nibble goes straight into a strobe-side FIFO; bit slip and 8:16 move to
       wclk.
     - The lane compares bits 57 to 64 in the last deserialiser load. The logic bench sends the
       last byte of 200 bursts through the FIFO.
   * - DR-3
     - serious
     - The read gate moved on a 5 ns grid while the usable preamble window is about 1 ns.
     - Gate is a clk200 count retimed by one of the four 400 MHz phases (625 ps steps), held in
       the GATE register.
     - Logic bench sweep of the arrival phase over 5 ns. The lane's gate comes from the trained
       gate position on the link model.
   * - DR-4
     - serious
     - bstlatch had no enable, so a din edge during a read switched 8 boost legs on against the
       DRAM.
     - bstlatch has en and four pair enables; din is held and oe dropped outside write bursts.
     - The lane holds din still and en low through the read burst. The logic bench runs a read
       while the PRBS generator runs and counts boost enables. The ibis bench takes the pin with the
       boost legs held off, as a read leaves them.
   * - DR-5
     - serious
     - The boost width window 0.55 to 0.9 UI gave under 300 mV at its low end at slow, and a
       2-bit release code could not reach the window at both slow and fast.
     - Window 0.7 to 1.0 UI at every corner; 3-bit release code, chosen from the pull-up code.
     - ``loop`` bench prints the boost width for each release code and at the code rel_cal picks.
       The model takes the width at the trained code from its block measurements.
   * - DR-6
     - serious
     - A 64-code delay line with 650 ps range at fast has a 31 ps mean step at slow.
     - 7-bit code, about 15 ps mean step at slow.
     - ``dly`` bench, rows strobe_step and strobe_range.
   * - DR-7
     - serious
     - A 5-bit trim code stepped up to 5% near code 0 at fast and cold; one-sided searches and a
       3 sigma comparator offset moved the pull-up out of 45 to 55 ohm.
     - 6-bit codes; searches end on the nearest code; the pull-up search runs twice with swapped
       comparator inputs. Vref is vdd/2 in every deck.
     - ``zcal`` bench, rows driver_pullup and driver_pulldown at -40 and 125 C, and the
       ``mismatch`` target of ``zcal/Makefile`` with 20 samples at each corner.
   * - DR-8
     - minor
     - The two DQS termination legs were missing from the energy budget.
     - Added; DQS termination on during reads only.
     - The lane's energy integrates the one controller supply, which feeds both DQS termination
       legs.
   * - DR-9
     - minor
     - Planted faults were missing from the CPU budget, and a broken monitor could only be caught
       by the 8-minute lane.
     - Short ``loop`` bench for padmon and bstlatch as the fault target.
     - ``loop`` bench exists. The planted faults come with their parts.
   * - DR-10
     - minor
     - clk4 stops while the gate is closed, so a synchronous reset in the strobe domain never
       acts.
     - Asynchronous reset released directly on clk4 flops; rdata registered on wclk with reset.
     - Icarus reset test (``reset_unknowns``) with every clock running and with clk4 stopped.
   * - DR-11
     - minor
     - Binary codes written mid-burst pass through wrong values.
     - Shadow registers load new codes only while oe and the read gate are low.
     - Logic bench case with a code written during a burst.

Second review of the plan
-------------------------

A second reading of the plan and the specification, again without simulation, gave six more
cases. Each is held here with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 38 30 26

   * - case
     - failing case
     - fix
     - state
   * - R2-1
     - The read gate reaches only the four 400 MHz phases of one half of a clk200 period, so a
       preamble landing in the other half has no working code, and ckdiv's power-up phase moves it.
     - One more phase bit launches the gate from clk200 or clk200_b before the phase retiming,
       giving eight 625 ps positions. The logic bench sweeps the arrival over 5 ns.
     - Built in ``rtl/gate.sv``. The logic bench sweeps the arrival over 5 ns.
   * - R2-2
     - The release code comes from the pull-up code, which mostly measures poly. Slow devices with
       low poly get the typical release delay and a loop of about 1.2 UI.
     - Choose the release code from a ring of bstlatch delay cells counted against wclk, and run
       the loop bench at crossed corners.
     - relring and rel_cal are built; see R3-3.
   * - R2-3
     - The FIFO written on the same clk4 edge that loads deser4 captures stale data and loses the
       last byte of a burst.
     - deser4 loads on the outb edges with clk4 as a synchronous load enable, so its outputs are
       steady from one load to the next (8 UI). The FIFO must write on a clock delayed beyond
       that load, and the flow must constrain the path with measured delays.
     - rxdiv gives clk4d after the load (``deser`` bench, own rows fifo_write_margin,
       fifo_write_before_next_load and fifo_write_reset), and rx_gear writes on it. The flow bench
       times rq and fq into the FIFO from those bench figures (``flow/dobbit.sdc``).
   * - R2-4
     - The 250 ps strobe insertion cannot be met at slow, and bit 0 depends on it.
     - An amplifier matched to rxstrobe between the pad and the slicers, so the two delays cancel.
     - Replaced by the matched data path of R3-1, which makes the insertion cancel rather than
       fit 250 ps.
   * - R2-5
     - Closing the read gate stops rxdiv before the last strobe edge reaches it.
     - Only the strobe is gated, at rxstrobe. rxdiv has its own enable, dropped two clk200 periods
       after the gate closes.
     - ``rxen`` stays high 10 ns after the gate closes in the lane and in ``rtl/gate.sv``, and the
       lane compares the last load.
   * - R2-6
     - Only the pull-up search cancels the comparator offset, so a 3 sigma offset takes the
       pull-down past 55 ohm.
     - Run the pull-down search twice as well, with swapped inputs, and average. A zcal case with
       a forced 36 mV offset of each sign.
     - Both searches run twice with swapped inputs in ``rtl/zq_cal.sv``. The logic bench and
       ``rtl/tb/zq_cal_tb.sv`` force offsets of +36 and -36 mV.

Review of the first lane
------------------------

The first transistor lane was read as netlists and waveforms, and its sign-off run was repeated
on a clean clone. The plan was then revised (matched data path, relring, zqswap, eight gate
positions, clk4d) and read once more against the specification, the limits and the measured
figures. Cases R3 come from the lane, cases RV from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R3-1
     - serious
     - At ss_125c_1v71 the strobe path takes 542 ps at delay code 0, so every read bit is
       sampled about 0.4 UI late and 20 read bits are wrong.
     - Matched data path: a second rxstrobe on DQ against vref_rx, then dlymatch, then both
       slicers. The delay code alone adds the 0.5 UI.
     - ``match`` bench (own row path_mismatch, 60 ps): 10.7, 16.0 and 11.4 ps at tt, ss and ff. ``slicer`` rows with the data amplifier and dlymatch in front. prbs_errors at every corner in the lane.
   * - R3-2
     - serious
     - The lane's codes were typed in per corner, so nothing showed that the logic finds working
       codes.
     - The lane takes the codes that the logic found on the model at the same corner.
     - The ``lane`` bench measures the blocks, trains the logic on the link model at the same corner and runs the transistor deck with the codes and gate timing found, which it prints. The tx latency and the channel delay come from the same run.
   * - R3-3
     - serious
     - Boost width 1.08 UI at release code 0 at slow, and din to boost on 229 ps at typical
       against 120 ps.
     - Shorter set and release paths; release code from relring, which tracks device speed.
     - ``loop`` bench: the code that rel_cal picks from the relring count and the boost width there (own row boost_window). The crossed corners are run by ``make corners``.
   * - R3-4
     - minor
     - Falling-edge steps of -0.93 ps at four codes at ff, so a search that assumes a monotonic
       line can stop early.
     - Training works on the measured table.
     - Training marks an eye edge on a run of four equal results. The logic bench trains on the ff table of every code from the ``dly`` bench and on the same table with a 1 ps backward step every fourth code.
   * - R3-5
     - minor
     - The read eye's best phase is 0.15 UI after the bench's designed bit centre at typical, so
       the quoted read eye understated the margin.
     - The read eye is quoted at the trained sampling point.
     - The ``lane`` bench frames the read eye on the sampling point of the trained delay code (``read_sample_ui``).
   * - R3-6
     - minor
     - The specification names a delay line of inverters with switched loads; the line built is
       an interpolator between two tap chains.
     - The interpolator is kept. Switched loads as a fine stage would add their load to the code-0 path of the strobe, and the interpolating line already meets strobe_step (largest step 19.8, 23.9 and 17.0 ps) with a range of 928 ps at ff.
     - ``dly`` bench rows strobe_step and strobe_range. The deviation from the specification's wording is stated in the README.
   * - R3-7
     - minor
     - With the data amplifier in front, the StrongARMs sample its complementary outputs and the
       continuous-time amplifier takes the decision against vref_rx.
     - Stated in the README; the plus and minus 60 mV row covers amplifier and slicer together.
     - ``slicer`` bench with the data amplifier and dlymatch in front of both slicers.
   * - RV-1
     - serious
     - The gate edge launched on clk200 and sampled on ck90 arrives 0.6 ns after the ck0 edge at
       ss, inside the 0.625 ns to the ck90 edge.
     - Retime through a fixed chain ck0, ck270, ck180, ck90, each hop three quarters of a 400 MHz
       period, and take the gate from the selected tap.
     - The gate is launched from clk200 or clk200_b and retimed through ck0, ck270, ck180 and ck90 (``rtl/gate.sv``). The logic bench sweeps the read arrival over 5 ns in 625 ps steps. The flow bench times each hop as an ordinary single-cycle path at the slow and fast Liberty corners (``flow/dobbit.sdc``).
   * - RV-2
     - serious
     - CI's long chain is the slow-corner lane bench (block measurements, model, then a 15 to 20
       minute transient).
     - Block measurements at most 3 CPU minutes a corner, the model in seconds, the lane
       transient brought down, the dly sweep split.
     - Time per bench is in the README. Device bypass brought the lane transient at tt to 624 s of analysis against 874 s without it (device evaluation is three quarters of it), the dly sweep runs as four ngspice runs, and the block measurements take 108 to 177 CPU s a corner.
   * - RV-3
     - minor
     - Both gate edges pass the same phase flop, so the gate closes exactly 64 UI after it opens.
     - Close on its own position or on a count of strobe edges.
     - The gate closes through a second chain on its own position, 65 UI after it opens. Logic bench arrival sweep.
   * - RV-4
     - minor
     - With the matched path, code 0 already samples near the data edge, so centring on the next
       failing gap needs about 850 ps at ff against a 931 ps range.
     - Centre between both edges of the first whole eye.
     - ``train`` centres between both edges of the first whole eye. Logic bench case on the ff delay table.
   * - RV-5
     - minor
     - rxen drops 16 UI after a gate closes, so a read 5 UI after the last one has rxdiv reset in
       its middle.
     - A pending drop is cancelled when a gate opens.
     - ``gate`` cancels a pending rxen drop when another gate opens. The logic bench runs two reads 5 wclk apart (16 UI between bursts), the closest two reads come with rd_cmd on the wclk grid. 5 UI is not reachable there and is listed in ``signoff/pending``.

Review of the drawn, trained lane
---------------------------------

The trained lane with the drawn monitor and latch, the logic's flow, the IBIS and AMI models and
the byte lane were read as netlists, waveforms and runs. The sign-off run was repeated on a clean
clone, rxstrobe's threshold was swept at six corners, one leg's turn-on was traced from oe to pad
current, the link model and the AMI library were run on channels the design was not trained on
(2 dB more loss, a 1 pF discontinuity near the DRAM, 1333 and 1866 Mb/s), and two transmit gears
were simulated side by side. Cases R4-A are analog, R4-L the logic and its flow, R4-M the link
model and R4-B the board models.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R4-A1
     - serious
     - rxstrobe's 200 uA floor sits in the NMOS tail only, under a complementary input pair. Its
       threshold is 19.3 mV below vref at tt and 21 mV at ff before any mismatch, and at slow
       devices, -40 C and 1.71 V the PMOS pair is at threshold and the threshold is 115 mV below
       vref.
     - A receiver whose threshold matched pairs set at every corner, for both instances (DQS and
       the DQ copy).
     - ``cells/rxstrobe.spice`` is now a low-Vt NMOS pair with poly loads on a mirrored tail,
       two pairs of opposite sense into low-Vt PMOS mirrors, and a push-pull stage whose currents
       balance at the threshold. Own row rx_threshold on ``benches/rxstrobe_threshold.sp`` (both
       instances, three vref levels, within 10 mV at every corner and both ends of temperature and
       supply). The receive path's own rows at the same ends: slicer_clk_to_q and
       slicer_clk_to_q_direct on the slicer bench, strobe_duty on the short duty bench
       (``benches/dly.py --duty``), and deser_errors_crossed and the three fifo_write rows with
       ``_crossed`` on the deser bench. slicer_decisions holds the +-60 mV decisions over 20
       mismatch samples with the data amplifier in front.
   * - R4-A2
     - serious
     - Boost turn-on is judged at the latch output, but the leg adds 75 to 99 ps from oe to half
       its current, so half the boost current reaches the pad about 270 ps (tt) and 350 ps (ss)
       after the din edge.
     - Judge turn-on at the pad current. Arm the boost legs by direction so the din edge reaches
       them through their own data path.
     - Not built yet. ``boost-turn-on`` in ``signoff/pending``.
   * - R4-A3
     - serious
     - rel_cal picks release code 0, the shortest, at tt and ss, so nothing can shorten the
       boost, and the ss width is 10.6 ps under the window's ceiling. The loop bench judges the
       mean of both widths on a lossless line, and no mismatch sample covers the loop.
     - Take equal delay out of the release path, judge each edge's width on the channel deck, and
       run a short mismatch sample of the monitor and latch.
     - Not built yet. The ``loop`` bench's own row boost_window holds the mean width at the three
       corners.
   * - R4-A4
     - minor
     - The padmon_delay row loads the monitor more lightly than the drawn latch does (104, 126 and
       80 ps against 120.6, 142.6 and 97.7 ps).
     - Load the row's monitor with a copy of the latch's mon input.
     - Not built yet. The drawn pair's figure is the monitor configuration's own row
       (``signoff/padmon.toml``).
   * - R4-A5
     - minor
     - padmon draws about 1 mA at all times, about 1.1 pJ/bit, through reads where it does nothing.
     - An enable on the replica, the main inverter and the bias, with the trim loop held on its
       capacitor.
     - Not built yet. The energy row includes the monitor's current.
   * - R4-A6
     - minor
     - The drawn latch is 6528 um2 with 1120 fF of wiring for 148 um2 of gate, one device a cell.
     - Abutted rows, and the four static 36 um heads dropped.
     - Not built yet. The latch's area and wiring are in the README.
   * - R4-L1
     - serious
     - Each of the byte's eight tx_gear copies searched the wclk phase on its own flop. When wclk's
       edge falls within the spread of their wire delays, copies lock one clk200 period apart and
       a bit is written 8 UI off its strobe, beyond the deskew's 400 ps. Verilator models the
       copies identically, so the logic bench could not see it.
     - One phase search a lane, its take fed to every gear, ``dqs_wr`` and the gate.
     - ``rtl/take_phase.sv`` in ``dobbit_phy`` and ``dobbit_byte``. ``rtl/tb/byte_take_tb.sv``
       (Icarus, in ``make -C rtl all``) gives each bit its own wclk arrival over 0 to 400 ps with
       the sampled clk200_b edge inside the spread and checks that every bit is written in its
       strobe's clk200 period. The same case on a copy patched back to a search in every gear
       must find bits a period off (``byte-take-selftest``).
   * - R4-L2
     - serious
     - Setup at the slow Liberty corner was -0.51 ns. dqs_oe was launched straight from wr_req
       and timed as a serialiser input inside a 1.5 ns window that was only the range the txser
       bench tried, while ser2 accepts data until about 2.5 ns less its latch setup.
     - dqs_oe registered on clk200_b as the DQS driver enable, like oe, and ser2's real data
       window measured with late launches at slow and used as the output delay.
     - Row flow_setup on the ``flow`` bench. ``benches/txser_window.py`` gives the window at
       ss_125c_1v71 and at slow devices, -40 C and 1.71 V. Own row write_preamble on the
       ``model`` bench holds the preamble the bench DRAM sees at 2 UI or more.
   * - R4-L3
     - minor
     - The SDC said no bench gives the ck0 to clk200 delay, but ckdiv's is measured, so the gate
       chain's entry hop was timed up to 0.31 ns optimistic. No output had a load.
     - clk200 and clk200_b source latency from the measurement, output loads from the analog
       inputs they drive.
     - ``flow/dobbit.sdc`` takes the latencies from ``benches/txser_window.py`` and the phase
       search's own skew off the wclk to clk200 budget. ``flow/port_loads.sdc`` is written by
       ``benches/port_loads.py`` from the input charge of every pin the logic drives.
   * - R4-M1
     - serious
     - On a channel with 2 dB more loss, or a 1 pF discontinuity near the DRAM, training fails at
       its gate step at tt, ss and ff on the link model, though a linear estimate leaves about
       165 mV of read eye. The model then printed ``gate_open_ps = -1e61`` and exited 0, and the
       lane bench simulated the untrained deck until its time-out.
     - Stop the model and the lane bench when training fails. Find why the gate step fails and
       train through it.
     - The first half is built. A failed training prints the step that failed and every figure
       that needs a trained link as not measured, and the model exits with status 3. Neither
       bench then simulates a deck, and each ends with every figure unmeasured, so every row that
       needs one fails as missing (``model/tests/test_untrained.py`` on a parameter file whose read
       channel carries no signal, ``tests/test_lane_bench.py``, and the planted fault
       leg_base_slip). The gate step failed because the model's strobe receivers looked for each
       strobe crossing within half a UI of the step response's 50% point, while a toggling strobe
       through 12 dB crosses 324 ps earlier. The model now finds where a toggling strobe crosses
       and searches each bit about that point. The cases of ``make cases-channel``
       (``tests/cases/params_loss12_*`` and ``params_cap1p_*``, 12 dB and 1 pF 120 ps before the
       DRAM, each corner) train and carry 1,000,064 PRBS7 bits without an error in
       ``tests/test_channel_cases.py``. The 1 pF failure did not come back on the model of
       commit 9b57bec at any of six positions tried. ``make lane-loss12`` runs the transistor
       lane at tt on the 12 dB deck.
   * - R4-M2
     - minor
     - The error-rate estimate linearised each bit's jitter on a 2 ps slope at its sampling
       instant, so the few bits on the boost-release transient set it, and DQ and DQS launch
       jitter were taken as independent in a source-synchronous write.
     - Integrate each bit's margin scan over Gaussian jitter and noise (a statistical eye), with
       the launch jitter that DQ and its strobe share taken once.
     - ``model/src/stateye.cpp`` with known-answer tests in ``test_model`` (flat top, linear edge,
       edge at a known distance, each against its closed-form Q, and garbled scans that must
       fail). Row ber_stretch on the ``model`` bench. The bathtub plot in the README comes from it.
   * - R4-B1
     - serious
     - The AMI library failed with its own defaults because no target shipped its parameter file,
       and a board tool running the IBIS min and max columns still got the tt codes and boost.
     - One parameter file for each IBIS column, shipped beside the library and selected in step
       with the column. The driver model carries its timing test load.
     - ``make ibis`` writes ``ami/dobbit_tx_typ.txt``, ``_min`` and ``_max`` and selects them in
       ``dobbit_tx.ami`` with ``Format Corner``. ``ami/test_board_files.py`` copies only the files
       a board team receives into an empty folder and runs all three columns through pyibis-ami.
   * - R4-B2
     - minor
     - The parameter files in ``tests/cases`` no longer trained to the codes that the docs and the
       AMI tests quoted.
     - Regenerate them from a sign-off run with the trained codes recorded in each file.
     - ``make cases`` (``model/trained_params.py``) writes them from model run folders with the
       trained codes and the zq resistor. ``tests/test_cases.py`` trains the model on each file and
       requires the recorded codes, and the AMI tests take their codes from the files.
