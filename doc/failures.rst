Design failures
===============

Each failure met while building the lane, with its cause and fix.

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
