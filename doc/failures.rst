Design failures
===============

Each failure met while building the lane, its logic and its model, with its cause and fix.

Channel
-------

Ladder sections too coarse
   The first ladder had 10 series-then-shunt sections, each carrying too much loss, and read
   2.3 dB high at 3.2 GHz. It now has 20 pi sections and stays within 0.1 dB of the distributed
   line up to 1.6 GHz.

Skin law carried below its corner
   The first skin target, Rdc + k sqrt(f)(1 + j), kept the square-root law below the skin corner,
   and the fit put about 1.4 uH of internal inductance into the route at low frequency. The fit
   now uses the causal form Rdc sqrt(1 + j w / wc).

Flight time of a dispersive line
   With 6 dB of skin and 4 dB of dielectric loss the pulse peak arrives 190 ps after the 0.8 ns
   group delay. The flight time is defined as the group delay at 800 MHz, and the lane places its
   bit centres at the pulse peak (0.99 ns).

Driver leg
----------

Slow predriver
   The first predriver (AOI, inverter, then a NAND for each segment) took 220 ps from oe to the
   pad at typical, 60 to 70 ps in each of three stages. It is now one AOI21 stage with oe next to
   the output, and the segments hang on a shared gate net through transmission gates (98 to
   100 ps).

Pull-down linearity
   With 30% of the pull-down in the transistor, its resistance rose 27% from 0.2 to 1.6 V at the
   pad, because the short NMOS velocity-saturates with about 0.48 V across it. The NMOS share is
   now 20% (4.9% at typical, 7.3% at slow).

Pull-down trim range
   With a base of 43 units the slow-corner pull-down code was 60 of 63, because the NMOS unit
   spreads 1.74:1 between ss at 125 C and ff at -40 C against 1.39:1 for the PMOS. A base of
   50 units moved the codes to 12 to 48.

Slow edges behind small transmission gates
   Segment transmission gates at 1/40 of their output device slowed slow-corner edges past
   140 ps, because most of the calibrated current there flows through trimmed segments. They are
   now 1/20.

Slow release
   With the term PMOS of the AOI21 next to the output, its inner node discharged and the leg took
   281 ps to let go after oe fell. Moving that device to the supply side keeps the node at vdd
   (184 ps).

Overlap at slow
   A fast falling d_dn turned the NMOS on before the PMOS was off at slow and stretched the falling
   edge to 147 ps. Skewed buffer sizes restored break-before-make; rise and fall delays now match
   within 5 ps.

Energy per edge read through the far-end termination
   With the far-end termination on the same supply, the per-edge energy swung by 3.7 pJ because
   the far-end current changes 0.8 ns after the pad edge. The termination now has its own supply
   in the leg bench.

Serialiser
----------

Shared mux node in ser4
   The first ser4 had four clock-gated tristate stacks on one shared node, and din jitter was 50
   to 80 ps peak to peak at typical. The node carried the drain capacitance of all eight stacks
   and slewed at about 8 V/ns, so charge left on inner stack nodes and gate coupling from the slot
   flops moved each crossing by up to 30 ps. Static NAND3 slot gates, a NAND2 for each pair and a
   NOR2 merge, with series pairs split in swapped input order, brought it to 3 to 7 ps.

Charge sharing on latch storage nodes
   The ckdiv master input and the ser2 mux were first wired straight to latch storage nodes, which
   would share charge with them at every clock edge. Each is fed through an inverter now (nets
   ``toggle`` and ``hold_o``).

Comparison in the serialiser bench
   In the ngspice control language, ``let bit = level > vh`` redirected output to a file named
   ``vh`` instead of comparing, so every bit counted as an error. The bench uses ``gt``, ``lt``
   and ``ne``.

Receiver
--------

Slow first slicer
   The first slicer took about 300 ps from clk to q at typical: a two-inverter clock buffer in
   the cell cost about 75 ps, and three gate stages followed the StrongARM. The tail and reset
   devices are now driven straight from clk, and q and qb come from a push-pull output stage.

NAND latch too slow to fall
   With the SR (NAND) latch, q fell through two NAND stages, 311 ps at slow against 204 ps for a
   rising q, so decisions read 0.5 UI after the clock were wrong. A push-pull stage (pfet from
   outn, nfet through an inverter from outp) with a weak keeper took slow to 225 ps, and
   high-skew inverters to 211 ps.

Deserialiser bench time step
   ``tran 1p 34n`` with no maximum step made the deserialiser bench run about 7.5 minutes. An
   explicit 10 ps maximum step gives the same results in about 2 minutes.

Strobe path
-----------

outb stuck low
   The cross-coupled keepers in the first outb splitter were as strong as its drivers and latched
   it. outb and outb_b now come from two equal inverter chains off outa and outa_b.

Coarse step far too long
   With one tap polarity for each unit, a coarse step took four gates (147 ps at typical), far
   more than eight fine steps. Alternating AOI and OAI units (two gates a unit) with the last
   unit's return input tied high halved it.

Strobe pulse shrinking in the line
   With the AOI and OAI stacks at twice the inverter size, rising edges went through single
   devices and travelled slower than falling edges through stacked pairs, so a 625 ps pulse came
   out 217 ps wide at code 120. The stacks are now 1.2 times the inverter, and the OAI turn nfet
   has L = 0.3.

Slow strobe amplifier
   The first NMOS-pair amplifier's tail sat in triode at 0.9 V common mode and its mirror edge
   took about 90 ps. It is now a complementary self-biased amplifier with a low-Vt NMOS pair and a
   mirrored 200 uA floor.

Delay bench triggered at time zero
   The DQS source started exactly at Vref, so the first measurement triggered at t = 0. The
   trigger is now delayed past the preamble.

Coarse and fine steps that do not track (first delay line)
   The first delay line's switched fine loads did not scale with its coarse return-chain step
   across corners, so the largest step fell at the coarse boundaries: 51, 89 and 37 ps at tt, ss
   and ff against the 30 ps row. The second delay line interpolates between taps k and k+1, so
   the fine range equals the coarse step by construction (19.7, 25.1 and 18.8 ps).

Nine-input tap multiplexer
   An intermediate design with one nine-input tristate multiplexer took 156 ps a stage on its
   shared node and 526 ps of insertion at typical. It was replaced by two return chains, so code 0
   passes only two NAND2 before the interpolator.

Unequal half steps
   The odd taps sat one inverter after the even ones while a return unit is two NAND2, giving 45
   and 105 ps halves at typical. One inverter plus a 3/6 um gate load on the odd output matches
   them (81 and 71 ps).

Duty drift with code
   The switching input of each pass NAND sat at the bottom of its stack, so rising and falling
   strobe edges drifted apart by 3 to 3.5 ps a unit. It is now at the top, and the interpolator
   PMOS is three times its low-Vt NMOS.

First coarse pair too long
   Only the code-0 turn NAND was large, so the first coarse pair took 184 ps against 136 ps
   elsewhere. All turn NANDs are now the same size.

Delay bench step limit
   A 50 ps maximum time step moved the delays by 15 to 27 ps. The bench uses 20 ps, which agrees
   with 5 and 10 ps within about 1 ps on the steps.

Read bits sampled late at slow
   The strobe path (rxstrobe, the delay line at code 0 and its clock buffers) took 420, 542 and
   325 ps at tt, ss and ff in the first lane, more than the half UI an edge-aligned strobe leaves,
   and no code can move the sample earlier. 20 read bits were wrong at ss_125c_1v71. DQ now
   passes a second rxstrobe against vref_rx and dlymatch, a copy of the line's code-0 path and
   clock buffers. The two paths differ by 10.7, 16.0 and 11.4 ps at tt, ss and ff in the dly
   bench, and the delay code alone adds the half UI.

Rise deserialiser lost its loads at slow
   With the matched data path in place, the ss lane still read 16 wrong bits, all from the rise
   deserialiser. It shifted and loaded on outb, while clk4 (decoded by rxdiv from outb_b) rose
   only about 130 ps before one outb edge, so the load select was sampled in a race. Both
   deserialisers now shift on outb_b, and qr holds until the next rising strobe edge, about
   250 ps past outb_b at ss. The lane then read no error at tt, ss and ff with the codes of the
   time.

FIFO write clock too early
   The first clk4d chain of four minimum inverters rose only 86 ps after the last deserialiser
   output change at tt, under the logic's 100 ps setup. Two inverters of double length were added
   (211, 282 and 163 ps at tt, ss and ff). A clk4d made from a later strobe edge was not used,
   because no strobe edge follows the last load of a burst.

Silent check in the deserialiser bench
   An ngspice ``if`` on a comparison inside parentheses came out false with only a warning, so
   one reset check could never fail. Every condition is now computed with ``let`` before the
   ``if``, and a planted copy of the deck shows each check failing.

Strobe amplifier threshold collapsing in the cold
   The complementary self-biased amplifier set its 200 uA floor in the NMOS tail only. Its
   threshold sat 19 to 21 mV below vref at tt and ff, and at slow devices, -40 C and 1.71 V the
   standard-Vt PMOS pair had no gate drive left (Vsg 0.852 V against a 0.854 V threshold), both
   outputs fell to 0.02 V and the threshold moved 115 mV below vref, so no read worked there. The
   amplifier is now three stages that compare matched pairs with each other: a low-Vt NMOS pair
   with poly loads on a mirrored tail, two pairs of opposite sense into low-Vt PMOS mirrors, and
   a push-pull stage whose two currents balance at the threshold. It stays within 3 mV of vref at
   every corner and both ends of temperature and supply (row rx_threshold).

Second amplifier stage starved at cold slow
   With standard-Vt PMOS mirrors in the second stage, the mirror diode needed about 1.3 V at slow
   devices, -40 C and a vref 150 mV low, the pair went into triode and the sweep found no
   crossing. The mirrors are low-Vt.

Inverter threshold after the mirror stage
   An inverter on the mirror stage's single output put its trip point, divided by the gain, into
   the threshold (-22 mV at ff, 125 C and 1.89 V). A third stage with a sink ratioed to the mirror
   replaced it.

Fixed sink in the output stage
   With a fixed 200 uA sink against a PMOS pull-up, the first three-stage amplifier took 350 to
   450 ps and its duty error at code 0 swung from +30 ps (cold, 1.89 V) to -27 ps (ss, 125 C),
   because the pull-up follows supply and temperature while the sink does not. The pull-down now
   mirrors a PMOS of the opposite-sense pair, so both edges are driven by matched PMOS devices.
   A resistor clamp between the two second-stage outputs was tried as well and grew the duty
   error at ss and 125 C to 63 ps.

Threshold bench with the slices' loads
   With dly and dlymatch on the amplifier outputs, every DC sweep point needed gmin stepping and
   a run took 4 to 11 minutes. The loads draw no current at DC, so the bench carries only the
   wire, and one sweep at three vref levels takes about 10 s.

Slicer clock to q at slow devices and -40 C
   Falling q took 304 ps at slow devices, -40 C and 1.71 V (295 to 327 ps over 20 samples) against
   250 ps. A 0 decision has the lower input common mode, about 0.8 V, which leaves the standard-Vt
   input pair about 0.1 V of overdrive in the cold, so outp took 191 ps to reach vdd/2 against
   119 ps for outn. A low-Vt Xq_dn gained 4 ps, and low-Vt high-skew inverters slowed the core.
   The input pair is now low-Vt (160 and 148 ps falling and rising there). The data amplifier in
   front of the slicers hid the slow case, so the slicer bench also drives a second pair straight
   from the pad source (row slicer_clk_to_q_direct).

Delay line duty at fast devices and high poly
   At ff_m40c_1v89 with high poly the two sampling edges drifted 35 ps apart over the codes. The
   even return chain ends on a rise where the odd chain ends on a fall, so the two edges got
   different tap steps (67 against 86 ps), and the low-Vt interpolator pull-downs moved the
   interpolator's rise against its fall by 31 ps from ff to ss. Wider return NAND pull-ups
   (2.75 um; 4.0 um overshot to 51.7 ps at code 0), a wider predriver and standard-Vt
   interpolator pull-downs bring it to 16 ps. Scaled pull-ups alone, a low-Vt predriver NMOS and
   low-Vt interpolator PMOS devices each moved ss or ff out further.

Duty bench on the first codes only
   A short duty bench on codes 0 to 16 read 22.5 ps where the full sweep had 27.6 ps. It now runs
   code 0 and the middle fine code of every coarse step.

Deserialiser bench at fast devices and 125 C
   The deserialiser outputs already held the first nibble at power-up there, so the bench's
   search for the last output change found none and printed every clk4 and clk4d figure as lost.
   An output that already holds its new bit is no longer timed. One that should change and does
   not still fails the run, and loads 2 to 6 must all be timed.

Pad monitor and boost latch
---------------------------

Preamp with hysteresis
   The first pad monitors, a preamp with diode and cross-coupled loads and then mirror stages,
   latched with hysteresis or were slew-limited (190 to 300 ps at slow). padmon is now an
   inverter comparator whose switching point a replica loop holds at Vref.

Series trim capped the pull-down
   A trim transistor in series with the comparator's pull-down capped its current and made
   typical slower than slow. The trim is now a parallel pfet.

Release line with bypass segments
   Binary bypass segments with three multiplexer stages and long-L units gave 240 ps of fixed delay
   and 225 ps for each unit. A one-hot tapped line with one transmission gate a tap gives about
   65 ps steps at typical.

Latch missed the set on falling din edges
   The set pulse ended before the latch had flipped and could hold itself. The latch is now an
   OAI stage where set pulls the state up through one device, with a separate holding path, and
   the set pulse is longer.

Boost never released on an isolated bit
   With a held set edge, the agree gate compared mon against a din that already carried the next
   bit. It now compares against a copy of din taken from the set chain.

Set edge held back (first cut)
   Because the leg's predriver and the pad crossing sit only on the release path, the fixed boost
   width at code 0 was about 525 ps at typical, and the first cut held the set edge back about
   230 ps to shorten it. That delays the boost to about 510 ps after the din edge, well after the
   main legs' edge, and the write eye at typical stayed under 300 mV and 0.6 UI in the lane.
   The second pass removes the hold and shortens the release path instead.

Latch logic too slow once the hold was gone (second pass)
   With the set hold removed, the boost still came on late: the latch state fanned out to four
   three-input NANDs of 2.5 um devices, with a 4 um set PMOS and 3 um reset stacks, at 79 to 104 ps
   a stage at typical (din to b0 272 ps). A static pair select with a two-input NAND, a 10 um set
   PMOS, 5 um reset stacks and a stronger din_b brought din to b0 to 149 ps (rise) at fast and
   257 ps at slow. A buffer behind the tap multiplexer and another pass on the state node remain.

Falling boost edges slower than rising ones
   The falling set and compare went through din_b, driven by a 1/2 um inverter that also carried
   the falling set stack and the low compare, so falling edges came 60 to 110 ps late. The
   inverter is now 3/6 um.

Release path too long at slow
   At ss_125c_1v71 the pad crossing (about 340 ps in the loop), padmon (about 90 ps), mon to b0
   falling (about 250 ps) and the leg's own 249 ps release give 1.08 UI at release code 0, past
   the 1.0 UI end of the window. The third pass below shortened both paths, and code 0 now gives
   0.97 UI at ss_125c_1v71 in the loop bench.

Set path through a fanned-out state node (third pass)
   The second-pass latch set a state node that fanned out to four NAND2 gates before the pair
   inverters, so din to b0 was 197 and 229 ps (rise, fall) at typical. The set stacks now pull
   boost_b, which drives the pair drivers directly, with the pair select in a static 30 um PMOS
   header per pair (127 and 164 ps).

Release through a shared tap node
   mon to b0 off at code 0 took 306 ps at typical, 85 ps of it through one of eight transmission
   gates on a shared node and 98 ps through a three-high reset stack. Code 0 now feeds the
   compares directly, the reset stacks are two-high with din at the supply end, and the release
   line is an entry-selected chain of two NAND2 a step.

Compare armed late
   Arms taken from tail4 through a NAND2 and an inverter came 360 ps after a falling din edge at
   typical, later than mon, so the release waited for the arm. The arms are now one NOR of tail2
   or tail3 with the code-0 select.

Monitor slowed by the latch input
   Driving the compares and the line straight from mon put 24 um of gate on it, and the monitor
   took 151 ps at tt and 182 ps at ss at 100 mV overdrive. Two small inverters at the monitor now
   take mon into the latch, and the monitor's o1 drains are shared (139 ps at ss).

Code 1 far behind code 0
   The first line path put code 1 0.44 UI after code 0 at typical, against 0.11 UI between later
   codes, so no code lay in the window there. The last unit is now twice the size and the low
   compare reads its inner nodes (0.24 UI from code 0 to code 1).

relring inside the loop transient
   With the ring running beside the 14 legs, every ring edge held the deck to small time steps
   and the run passed 30 minutes. The loop bench now runs the loop deck and the ring deck apart.

rel_cal count saturation
   With a long window the 8-bit count saturated below the fast codes' thresholds, so the code
   stopped at 5. The code now comes from the full edge count, and only the count register
   saturates.

Loop bench calibration on gmin stepping
   Each calibration step held the whole pad at vdd/2 and restarted the monitor's trim loop and the
   bistable latch from zero, about 40 s an operating point, and the fast corner never converged.
   Replica legs now carry the calibration, with a nodeset on the trim nodes and the latch state.

Loop bench too slow
   Twelve legs plus two calibration legs at a 2 ps step took over ten minutes a transient, and
   subcircuit expansion alone took 90 s. The bench now calibrates through the main legs with the
   pad held at vdd/2 by a resistor that is opened for the transient, saves only the probed
   vectors and uses a 15 ps maximum step.

Lane bench
----------

Repeated time points
   ngspice writes a time point twice at source breakpoints, and the first lane run stopped in the
   measurement with "time does not increase". The reader now keeps the later of two rows with the
   same time, and still fails on a decreasing time.

Block swaps that stall the stand-in lane
   The lane was closed on the stand-ins first and then run with one transistor block at a time
   (``make lane-swap``). Eleven of the thirteen swaps carried every bit. With the transistor
   rxstrobe or bstlatch alone, ngspice stopped with "timestep too small", first at the source of
   the block's enable (gate, en) and, once every stand-in threshold was made a smooth tanh step,
   at the stand-in pad monitor's output source. KLU or the default solver made no difference. The cause was not found. Both blocks run
   in the whole transistor lane, which carries every bit at typical, so the mixed deck is the
   suspect rather than the blocks.
   The stand-ins were retired with the matched data path, because they had no dlymatch and
   their bias and rxdiv had the old ports.

Calibration
-----------

Slow slicer decisions at ss and -40 C
   The first trip bench read the slicer 1 ns after its clock and failed with no decision. At ss,
   -40 C and 1.71 V with both inputs at vdd/2 the slicer takes about 1 ns to decide. The bench
   now reads q just before the clock falls, 10 ns later, as the logic does.

Kickback that the swap could not cancel
   The slicer's kickback came back through the select and swap gates, and their mismatch moved
   the trip the same way in both swap states, by up to 8.7 mV over 20 samples at tt (pull-down
   47.8 to 51.2 ohm). A 200 fF MIM capacitor on each slicer input brought that part within
   0.24 mV, and the comparator offset sigma fell from 9.5 to 5.3 mV.

Slow zcal bench
   Every leg operating point needed gmin stepping, and the first 12 ns trip transients took about
   15 s each. The bench now runs with ``noopiter``, one decision per short transient and the main
   legs in the last run only, 51 to 112 CPU s a run.

Nearest code reached within one code only
   Comparator decisions place a crossing between two codes, so when the offset is small both
   searches of a side land on the same pair and the tie rule picks one. At ff_m40c_1v89 and
   125 C the crossing was at code 23.10 and the logic took 24 (48.78 ohm against 49.58 ohm).

Logic
-----

FIFO written before the fall load
   In the ideal-link test, clk4d 1.0 ns after clk4 came before the fall deserialiser's load,
   which is 2 UI after clk4 rises, and every read was shifted. The test now uses 2.0 ns, and the
   transistor clk4d follows clk4 by 1.3 to 1.4 ns after the load.

Reset edge missed at time zero
   With rst_n and rxen both low from time zero, the combined write-pointer reset never saw an
   edge in Icarus and the pointer stayed unknown. The tests start rst_n unknown and then drive it
   low, and the model runs the clocks during reset.

Done before the last code was loaded
   The host could see done while the read offset was still on its way to the register. Busy and
   done now wait three cycles.

Eye edge from a single pass
   Taking one passing code as the eye's left edge let a noise pass train the strobe delay to 16,
   with bit errors. An edge now needs a run of four equal results.

PRBS7 checker chain in the flow
   The first flow run missed setup by 15 ns at the slow Liberty corner on the PRBS7 checker,
   whose prediction ran bit by bit through a seeding counter and added the errors in a chain of
   sixteen adders. Every bit is now predicted from the history and the word at once, and the
   errors are added in a tree.

FIFO select decoded behind clk4d
   The FIFO's entry was decoded from the write pointer in the 1.3 ns between clk4 and clk4d,
   and missed by 2.3 ns at the slow corner. A one-hot select made on clk4 still missed by
   0.51 ns over 125 entry bits. The select is now a one-hot ring on clk4d itself, held at entry 0
   while rxen is low, so it has a whole clk4d period.

Deserialiser outputs into the FIFO
   rq and fq settle 163 ps before clk4d and went through a fanout of 16 and an enable mux
   (-0.34 ns). Each entry's clock is now gated by its select, latched while clk4d is low, so rq and
   fq reach plain flops. The entries have no reset, which a read of an entry written since reset
   never sees.

Code shadows enabled from the controller's wr_req
   apply was a combinational AND of take, the busy flags, wr_req and rd_cmd, and enabled 46
   shadow flops on the take edge, which leaves a wclk signal 2.5 ns less the controller's 1 ns
   and the 1.3 ns wclk tree (-2.16 ns). Every code register is now sampled on every clk200 edge,
   and apply comes on the edge after a take edge from registers alone. The codes reach the analog
   ports 5 ns later, still with nothing in flight.

Write word into the gearbox
   The choice between the training word, the PRBS word with its next-word XOR tree and wdata lay
   between the wclk launch and the take edge (-1.68 ns). The PRBS generator now holds its next
   word in a register, and tx_gear samples each source on every clk200 edge and makes the choice
   on the edge after the take edge, so the bytes leave on the same edges as before.

Gate position into the gate's waits
   The close edge's arithmetic (open offset plus 65 UI, refolded into coarse, half and phase) and
   the 42-way history select were one path (-1.61 ns). The gate now loads its position fields on
   apply, takes the close fields from a table of eight entries, and looks each event up a period
   early. rd_cmd, which then missed by 0.01 ns into the history, is sampled on every edge and
   ANDed with the registered take behind the flop.

Read start and base in the read path
   The 15-way start lookup by offset lay in front of the falling-edge window select within half a
   period (-0.82 ns), and base chose the FIFO half at the head of the read mux tree. The start is
   now looked up a period early and registered, fall_sample loads on every falling edge, and both
   halves' windows are formed first with base picking between them last.

PRBS7 error count in one period
   The 16-bit error count and the saturating add ran in one wclk period (-0.47 ns). The word's
   count is now registered and added on the next edge, so errors and lock appear one wclk later.

Serialiser window from the clk200 tree
   d and dqs_d left on clk200 through its 0.8 to 1.0 ns tree, and with clock to q and the port
   buffer missed the 1.5 ns that the ser2 bench's data window allows (-0.39 and -0.65 ns). They
   now leave on clk200_b's fall, which ckdiv makes at the clk200 rise, from a short tree, and miss
   by 0.03 and 0.11 ns. The strobe flop that also drove en, merged by synthesis, has a flop of its
   own now. dqs_oe still misses by 0.53 ns, because it needs wr_req on the take edge and must
   leave inside the same window, and stays in ``signoff/pending``.

Byte writes without deskew
   The first byte lane deskewed reads only. With the board skews of the byte set-up, DQ1 (95 ps
   early) kept 25.3 mV of write margin at the DRAM at tt in the link model, and writes failed
   beyond about 115 ps early or 165 ps late. Each bit and DQS now have a write deskew code,
   trained through the bench DRAM, and the worst bit keeps 134.4 mV.

Write deskew centred on a lopsided eye
   The byte's write deskew centres every bit between the edges of its write eye at the DRAM, as a
   DDR3 controller does. The eye's height peaks about 15 ps before its middle, so DQ0, which the
   board skew already put near the peak, ends 14 mV below its untrained margin while the worst bit
   gains 109 mV. The logic bench keeps the case as a listed miss.

Byte retraining from stale deskew codes
   A second training of the byte failed, because the read deskew codes of the first training
   stayed in place while the strobe was trained on DQ0. A training now starts both deskews from
   code 0, and a model test trains twice.

A phase search in every gear
   Each of the byte's eight tx_gear copies searched the wclk phase on its own flop. With wclk's
   edge inside the spread of the copies' wire delays, the copies locked one clk200 period apart
   and a bit was written 8 UI off its strobe. One ``take_phase`` a lane now feeds every gear,
   ``dqs_wr`` and the gate. ``rtl/tb/byte_take_tb.sv`` gives the eight bits their own wclk
   arrivals over 0 to 400 ps, and on a copy patched back to a search in every gear it finds 12
   bits written a period off.

dqs_oe as a serialiser input
   dqs_oe was launched straight from wr_req and timed as a serialiser input, so it needed wr_req
   on the take edge and had to leave inside the 1.5 ns that the ser2 bench happened to drive
   (-0.53 ns). It is now the DQS driver enable, registered on clk200_b as oe is and timed with
   oe and en. The link model applies it as it applies oe, and the preamble the bench DRAM sees
   went from 8 UI (through the serialiser) to 4.09, 4.26 and 3.95 UI at tt, ss and ff.

Serialiser window from one bench's stimulus
   The SDC held d and dqs_d to 0.2 to 1.5 ns after the clk200 rise, which was only the range the
   txser bench drove. ``benches/txser_window.py`` launches the words later and earlier in steps,
   and ser2 takes data that reaches its pin up to 2513 ps after the clk200 rise at slow devices,
   -40 C and 1.71 V (2544 ps at ss_125c_1v71), because its own clock buffers close the latches
   after the pin's clock edge. The serialiser output delay now comes from the worse of the two.

Gate entry hop behind ckdiv's delay
   With ckdiv's measured delay as clk200's source latency, the path from the clk200 toggle
   through the half-period mux to the ck0 flop missed by 0.06 ns. Both toggle copies are now
   sampled on ck0 and the half is chosen behind them.

Termination enable behind oe
   With the measured loads on the ports, the path from the clk200_b oe flop through busy to term
   and termdqs missed its half period by 0.13 ns. busy now comes from clk200 flops alone, with a
   flop one period behind drive that covers every period in which oe is high.

Read path from the FIFO to rdata
   The FIFO window select, the slip shift, the base and start choice, the offset's parity and
   rdata's load enable lay in one 5 ns path from the clk4d entry flops, which are clocked 1.54 ns
   into their gated tree, and missed by 0.20 ns at the slow Liberty corner (89 rdata endpoints
   before repair). Splitting the falling-edge sample into two windows doubled each entry's mux
   load and made it -0.79 ns. Picking the word from registered selects first and start and base
   last, with rdata on a clock gated by its load enable, still left -0.27 ns, because abc built
   the word and slip selects from mux4 cells of 1.1 to 1.3 ns each. With mux4 kept out of the flow
   it was -0.18 ns. Each half and the falling-edge sample now load flops of their own through the
   word select and the slip alone, and the registered half and the offset's parity pick rdata
   behind them (+0.08 ns over the whole logic, the FIFO read path no longer the worst).

Link model
----------

clk4d before the fall load
   With clk4d 700 ps after clk4 (a first development value), each FIFO entry took the new rise
   nibble with the old fall nibble and training stopped at the gate step. The model prints
   ``clk4d_margin_ps``, clk4d against the deserialiser's output time.

oe and en sampled on clk200 only
   tx_gear moves oe and en on clk200_b, so the model's driver turned on 2.5 ns late, 0.3 ns
   before the first bit. The model now follows every change.

Slicer decisions overtaking each other
   At ss the delay line plus the outb delay is longer than a slicer's decision period, so the
   next decision is made before the previous one reaches the deserialiser. Each slicer now keeps
   a queue of decisions.

Time bases that differed from the measurements
   The deserialiser's clock to q is measured from the clk4 edge, and sample 0 of a step response
   is the middle of the source ramp. The model first took both from other points.

Figures from an untrained link
   On a channel with 2 dB more loss the model's training failed at its gate step, yet it printed
   every figure (``gate_open_ps = -1e61``) and exited 0, and the lane bench simulated the
   untrained transistor deck until its 45 minute time-out. A failed training now prints the step
   that failed and every figure that needs a trained link as not measured, writes no
   ``trained.txt`` and exits with status 3, and the lane bench stops before any deck.

Read gate lost on a 12 dB channel
   On a channel with 2 dB more loss, training stopped at its read gate step at tt, ss and ff. The
   model looked for each strobe crossing within half a UI of the channel step response's 50%
   point, but a strobe toggling every UI through 12 dB crosses 324 ps before that point, and the
   first pulse after the preamble (117 mV and 0.71 UI wide at tt) fell just outside. Its rising
   edge was dropped with it, so every read came back two bits short. The bench DRAM lost
   strobe crossings 0 to 3 of every write burst in the same way. The model now sends a toggling
   strobe through the measured step response at start-up, takes the mean of its late rising and
   falling crossings, and searches each strobe bit within half a UI of that point.

Lane reads on a 12 dB channel after the amplifier redesign
   ``make lane-loss12`` at tt on the cells of commit 83f6f98 read 3 wrong bits of 64, each a lone
   0 after a run of ones, where commit 9b57bec read none. A side-by-side run of the old and new
   amplifier on that run's pad waveform passed every pulse, so the new cell's bandwidth is not
   the cause. The cause is not found and nothing is mended yet (``lane-12db-reads`` in
   ``signoff/pending``).

Error rate from a slope at one instant
   The error-rate estimate linearised each bit's jitter on a 2 ps slope at its sampling instant,
   so the few bits on the boost-release transient set it (-13.5 at tt with the release at
   0.736 UI, -21.1 at 1.15 UI), and DQ and DQS launch jitter were taken as independent in a
   source-synchronous write (14.1 ps together). Each bit's margin scan is now integrated over
   Gaussian jitter and noise, and the launch jitter that DQ and its strobe share drops out.

Planted fault missed on a bench error
   Once the lane bench stopped on a failed training with an error status, the planted
   leg_base_slip fault (a pull-down base resistor ten times too long, so calibration times out)
   no longer counted as caught: the sign-off takes a bench that exits with an error as giving no
   result, not as a failed row, and the CI run of 30b2d9d failed on it. A link that does not train
   is a result of the design, so the bench now prints the failed step and every figure as not
   measured and exits 0, and every row that needs a figure fails as missing. A failed simulation
   or an unreadable result still ends the bench with status 1.

First statistical eye too slow
   Integrating every cell of every bit's scan exactly took 170 s of one model run. Cells whose
   terms lie below 1e-8 of the sum are skipped, and a scan interval wrong at every point takes its
   Gaussian mass whole, which brings a model run to 53 to 90 CPU s.

Calibration time-out named as step 0
   On a calibration time-out the logic leaves STATUS[7:5] at 0, and the model named the failed
   step "none". The model now names impedance calibration for a zq time-out.

Block measurements
------------------

Leg sweeps on gmin stepping at -40 C
   Every DC point of the leg sweep fell back on gmin stepping, 10 to 20 s each. The legs now step
   their code in one short transient, within 0.01 ohm of the DC values.

Release code changed too close to an edge
   Changing the release code 0.2 UI before a din edge gave 435 ps in place of about 1090 ps at tt
   (code 5 to 6). The code now changes 0.5 UI ahead, one bit at a time, and a code stepped while
   the previous boost is still on is reported as -1.

Boost edges too close together
   With din edges 2 UI apart the release of codes 3 to 7 was cut off at tt, so the edges are now
   3 UI apart. Rising and falling widths differ by 60 to 85 ps, so codes 0 and 4 are measured on
   both edges and the difference corrects the others.

Device bypass in the boost deck
   Bypass moved the ff pad monitor delay from 68.8 to 105.4 ps in the boost deck, so it is used
   only in the receive and ring decks, where it moved results by under 3 ps.

Crossed corners
---------------

These were found by ``make corners`` and are listed in ``signoff/pending`` until mended
(``doc/corners.rst``).

rxstrobe, the slicer and the deserialiser at slow devices and -40 C
   At ss_m40c_1v71 the strobe amplifier switched 115 mV below vref and the slicer took 302 ps
   from clock to q, and the deser bench loaded 1 wrong bit of 48. All three are mended (see the
   strobe path above) and carry own rows at both ends of temperature and supply.

Leg linearity and pad edge at slow devices and -40 C
   The pull-up moves 19.0% (24.2% with low poly) from 0.2 to 1.6 V, and four legs give a 133 ps
   rising pad edge, against 10% and the 120 ps of the write-eye budget.

Delay line duty at fast devices and high passives
   At ff_m40c_1v89 with high poly the duty error reached 35 ps against the 30 ps budget, because
   the falling edge gained about 7 ps a code more than the rising one inside a coarse step. It is
   16 ps after the change above.


Drawn monitor and latch
-----------------------

Generated devices drawn on top of each other
   The kit's Magic generators draw about the origin whatever the box is, so the first padmon
   script stacked its rows. Each device is now drawn into a cell of its own, placed, and the
   result flattened into the block.

Widths divided as integers
   Tcl's ``$w / 2`` and ``24 / 5`` are integer divisions, so some devices sat 0.5 um off (a DRC
   error) and some fingers were drawn narrow (an LVS size mismatch). Widths are divided as
   doubles.

Contact spacing where two guard rings share a side
   The shared corner cell had no mcon, and the 0.17 um gap between the two mcon rows broke the
   0.19 um spacing rule. The corner is filled with mcon.

Top cell named after a path, and a stale cell drawn over
   ``save`` with a path renamed the GDS top cell after the path, and a ``bstlatch.mag`` left in
   the project root was loaded by the next run and drawn over. The scripts write GDS and LEF
   before saving the ``.mag`` under ``build/layout``, and empty the cell after loading it.

Monitor slowed by its drawing
   With the wide devices split into separate fingers the o1 drains doubled and o1 carried
   11.5 fF of wiring, and the monitor took 223 ps at ss_125c_1v71. Two-finger devices with a
   shared o1 drain, the MIM moved off the inverters and the drains left on li1 brought it to
   177 ps with the drawn latch, against 150 ps. The kit's models are binned by finger width, so
   the fingered main inverter alone is 15 ps slower than the single wide device of the
   schematic.

Monitor resized for its drawing
   Three netlist trials on the extracted monitor came first, at ss_125c_1v71. A wider output
   pmos alone gave 163 ps, because o1's drive was the limit. A wider main nfet gave 143 ps, with
   the falling edge now the slow one and no room left for wiring. A narrower trim with wider
   main devices gave 128 ps but lost the threshold at ff (vb at 0.15 V, the replica 51 mV below
   vref). The drawn monitor now has main devices of 2 x 6 um (nmos) and 2 x 9 um (pmos), a
   2 x 7 um trim that grows with them, replicas at half size, and a 3/6 um output stage, and
   gives 106, 129 and 82 ps at tt, ss and ff on the extracted netlists. Its schematic lists every
   finger, so a schematic run predicts the drawn one apart from wiring. The pad now carries
   36 um of gate instead of 15 um.

Set pulse late on the first latch drawing
   The minimum tail1 inverter had its nmos and pmos 27 um apart, which put 23 fF on tail1, and
   the release came 430 ps late even at code 0. Lining up the pair cut tail1 to 6.7 fF.

Release line routed through the channel
   Each unit net (pass_b, take_b, line) of the first drawing went through the metal3 channel and
   carried 7 to 9 fF, against about 2 fF of unit gates. The release step grew from 70 to 175 ps
   a code at tt, and codes 5 to 7 released after a reflection 1.5 ns into the bit.

Devices painted instead of generated
   The first latch drawing painted its devices directly, with series pairs on shared diffusion.
   The latch is now drawn from the kit's generators like the monitor, with each release-line
   unit wired on li1 and metal1 beside its devices, so the unit nets carry 2.0 to 2.5 fF and the
   step is about 108 ps at tt. relring carries the same loads as estimates, because it must
   track the drawn line.

Generator wells left notches
   The pmos generator's well reaches 0.5 um past the gate side of the diffusion, beyond the row
   well, which gave 85 nwell spacing errors in both checkers. The row well now reaches the widest
   device plus 0.5 um.

Drawn core slower than its schematic
   The set and release core nets (tail2, tail3, boost_b, the arms and compares) carried 10 to
   43 fF of wiring, and the set pulse ended 200 ps late, which made every release code 220 ps
   longer at tt. The tail chain, arms, set and release stacks and pair heads were resized for
   their extracted loads, and the code-0 latch width at tt came from 491 to 326 ps (schematic
   202 ps).

Boost window at slow on the drawn latch
   On the extracted monitor and latch the loop bench gave 0.836 UI at code 0 at tt and
   0.959 UI at code 1 at ff, but 1.120 UI already at code 0 at ss_125c_1v71. Code 1 sat 0.4 to
   0.5 UI above code 0, against 0.24 UI on the schematic, because unit 7, mon_line and the line
   compares carried 11 to 22 fF of wiring. Three drawings (painted, generator with compact
   units, core resized) did not bring it in. The fourth attempt, the two entries below, gives
   0.736, 0.983 and 0.921 UI at tt, ss and ff.

High compare on mon loaded the monitor
   Driving the code-0 high compare from mon itself saves the mon_hb and mon_r inverters and took
   about 0.09 UI off code 0 at ss_125c_1v71, but the compare sits two rows away, so mon carried
   16.4 fF of wiring instead of 3.9 fF and the drawn monitor delay rose to 152.8 ps at ss. The
   mon_r inverter was kept.

Code-0 release stages skewed
   Each stage of the code-0 release carried 13 to 43 fF of wiring and took about 85 ps at ss, and
   on the monitor side only one edge of mon_b and mon_r is timed. The mon inverters are now skewed
   towards the edge that starts a release (mon_hb nmos 4.5 um, mon_b pmos 7.5 um, mon_r pmos
   15 um), the code-0 compares are 12 um, the line compares 1.3 times wider and the take and out
   stacks of unit 7 have 3 um fingers. The extracted code-0 latch width went from 326, 380 and
   265 ps to 281, 337 and 250 ps at tt, ss and ff, and the loop bench gives 0.736 and 0.983 UI at
   code 0 at tt and ss. The monitor delay, loaded by the larger inverters, went from 106.5, 128.9
   and 81.8 ps to 120.6, 142.6 and 97.7 ps, and to 196 ps at the cold slow crossing.

Taller unit rows slowed the release line
   The wider unit 7 and mon stage devices raised the shared gate channel of the unit rows, so the
   local gates of units 1 to 6 grew longer and each unit net went from 2.2 to 2.5 fF to 2.9 to
   3.4 fF (line6 4.2 fF). relring's estimated loads were raised to match (3.34, 3.12 and 3.12 fF),
   and its period went from 47.2, 62.0 and 37.8 ns to 52.4, 68.9 and 42.2 ns.

Loop bench stopped on a boost held over from the slot before
   With the slower line, the falling-edge boost of code 6 at ss_125c_1v71 was still on at the
   next slot's rising din edge, so the rising b0 measure found nothing and the bench exited. That
   measure may now fail like the other three, and the width is printed as unmeasured.

Code 1 held back by the pick0 decode in the loop bench
   The loop bench changes the code 150 ps before a slot's rising din edge. pick0 carries 27 fF of
   wiring and the arm gates, and its 1/2 um inverter takes about 760 ps to fall at ss, so the line
   compares arm late and the rising code-1 width comes out about 200 ps longer than in the latch
   bench, where the code changes long before. A pick0 inverter three times wider brings it back in
   a netlist trial. It is not drawn yet.

Track table broken by a resize
   The latch's metal3 track table stopped fitting once the core devices widened (rel_lo_b ran
   over a neighbour on its track). The table was rewritten for the new widths, and the script
   now stops with the net and track named when a net no longer fits.

Loop bench stopped by long codes at slow
   On the drawn latch the longest codes at ss_125c_1v71 hold the boost past the next din edge,
   so the loop deck's rising-release and falling-set measures found nothing and the bench
   exited. Those measures may now fail like the falling release already could, and the deck
   prints the widths it cannot measure as unmeasured.

Release ring too slow for its run
   With the drawn line's loads the divided relring period is 62 ns at ss, and the block
   measurements' 55 ns relring run saw one crossing, so the model and the lane failed at ss in
   a clean-clone CI run. The run is now 80 ns long.

Latch bench reflection too early
   The first latch bench flipped mon 1.5 ns after each din edge, earlier than the channel can
   return a reflection (the pad crosses about 250 ps after din and the far end answers 1.6 ns
   later), and at ss code 5 to 7 released after it. The reflection now comes 1.85 ns after din,
   and a reflection that lands while the boost is still on (code 7 at ss, a 2.9 UI boost) is
   printed and not counted as an event.

Slow static decode
   The minimum-size decode gates took about 1.5 ns to settle after a code change once they
   carried their wiring (pick0_b alone 27 fF), so benches that step the code 150 to 300 ps
   before a din edge measured the old code. The decode gates are now 1 to 2 um wide and settle
   within the code lead (the latch bench's widths with a 0.15 ns lead equal those with 3.8 ns,
   schematic with 12 to 15 fF of estimated decode wiring, tt).

Board models
------------

False operating point at fast
   At ff_m40c_1v89 ngspice's gmin stepping put the IBIS pin deck on a false operating point,
   with every leg gate near mid-rail and the pad at 0.98 V instead of 0.446 V. The channel's slow
   dielectric branches then dragged the far pad for nanoseconds, and the ibis bench read 14.26%.
   The pin decks now step the sources instead (``gminsteps=0``). The lane and the block decks
   were not checked for the same start.

Platform name refused in the IBIS file
   The first ``[Algorithmic Model]`` of the driver named its library for ``Linux_gcc_x86_64`` and
   stood after the waveforms, and pyibis-ami's parser warned that it lay outside a model and
   dropped it. The entry now stands after ``[Voltage Range]`` and names ``Linux_gcc_64``, the
   platform, compiler and bits form that the parser reads.

Parameter files that no longer trained to their quoted codes
   The parameter files in ``tests/cases`` were measured before the monitor and latch were drawn,
   and the tests compared the model's codes with numbers typed into them, so nothing saw tt
   train release 2 there while the sign-off run trained release 0. They also trained at 200 ohm
   where the ss corner's zq resistor is 202 ohm. ``make cases`` now writes them from model run
   folders with the trained codes and the resistor recorded, and the tests train on each file and
   require its recorded codes.

AMI library with no parameter file to read
   The library's default parameter file was a ``params.txt`` that no target shipped, and its
   codes were the tt codes, so a board tool running the min and max columns got the typical
   boost. ``make ibis`` now writes one parameter file for each IBIS column, the ``.ami`` file picks
   it and the codes with ``Format Corner``, and the default is the typ file.

Zq resistor read from the model's folder
   The first ``make ibis`` with column parameter files looked for the zq resistor in the model's
   run folder, which holds no corner header, and stopped. It is now read from the corner header
   of the sign-off run.
