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
     - The lane compares bits 57 to 64 in the last deserialiser load. The FIFO is part of the
       logic, which comes later.
   * - DR-3
     - serious
     - The read gate moved on a 5 ns grid while the usable preamble window is about 1 ns.
     - Gate is a clk200 count retimed by one of the four 400 MHz phases (625 ps steps), held in
       the GATE register.
     - Logic bench sweep of the arrival phase. The logic is not built yet; the lane's gate comes
       from the bench.
   * - DR-4
     - serious
     - bstlatch had no enable, so a din edge during a read switched 8 boost legs on against the
       DRAM.
     - bstlatch has en and four pair enables; din is held and oe dropped outside write bursts.
     - The lane holds din still and en low through the read burst. The logic and ibis benches
       come later.
   * - DR-5
     - serious
     - The boost width window 0.55 to 0.9 UI gave under 300 mV at its low end at slow, and a
       2-bit release code could not reach the window at both slow and fast.
     - Window 0.7 to 1.0 UI at every corner; 3-bit release code, chosen from the pull-up code.
     - ``loop`` bench prints the boost width for each release code. The model bench comes later.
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
     - ``drvleg`` bench prints the ohms per LSB at the 200 ohm code. The zcal bench and its rows
       come with the calibration path.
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
     - Icarus reset test, with the logic.
   * - DR-11
     - minor
     - Binary codes written mid-burst pass through wrong values.
     - Shadow registers load new codes only while oe and the read gate are low.
     - Logic bench, with the logic.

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
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R2-2
     - The release code comes from the pull-up code, which mostly measures poly. Slow devices with
       low poly get the typical release delay and a loop of about 1.2 UI.
     - Choose the release code from a ring of bstlatch delay cells counted against wclk, and run
       the loop bench at crossed corners.
     - Not built yet (calibration). Listed in ``signoff/pending``.
   * - R2-3
     - The FIFO written on the same clk4 edge that loads deser4 captures stale data and loses the
       last byte of a burst.
     - deser4 loads on the outb edges with clk4 as a synchronous load enable, so its outputs are
       steady from one load to the next (8 UI). The FIFO must write on a clock delayed beyond
       that load, and the flow must constrain the path with measured delays.
     - The transistor part holds (the lane reads every load 4 UI after it). The FIFO is not built
       yet; the rule is listed in ``signoff/pending``.
   * - R2-4
     - The 250 ps strobe insertion cannot be met at slow, and bit 0 depends on it.
     - An amplifier matched to rxstrobe between the pad and the slicers, so the two delays cancel.
     - Still open: the ``dly`` bench prints the insertion at every corner (first delay line 314,
       395 and 241 ps at tt, ss and ff; the interpolating line that meets strobe_step 420, 542 and
       325 ps). The lane at the slow corner is listed in ``signoff/pending`` while it misses.
   * - R2-5
     - Closing the read gate stops rxdiv before the last strobe edge reaches it.
     - Only the strobe is gated, at rxstrobe. rxdiv has its own enable, dropped two clk200 periods
       after the gate closes.
     - Fixed in the lane: ``rxen`` stays high 10 ns after the gate closes and the lane compares
       the last load. The logic must drive it the same way (pending with the logic).
   * - R2-6
     - Only the pull-up search cancels the comparator offset, so a 3 sigma offset takes the
       pull-down past 55 ohm.
     - Run the pull-down search twice as well, with swapped inputs, and average. A zcal case with
       a forced 36 mV offset of each sign.
     - Not built yet (calibration). Listed in ``signoff/pending``.
