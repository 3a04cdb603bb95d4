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

Lane bench
----------

Repeated time points
   ngspice writes a time point twice at source breakpoints, and the first lane run stopped in the
   measurement with "time does not increase". The reader now keeps the later of two rows with the
   same time, and still fails on a decreasing time.
