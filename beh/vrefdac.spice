* Behavioural stand-in for cells/vrefdac.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt vrefdac c0 c1 c2 c3 c4 vref_rx vdd vss
bdac v vss v = v(vdd) * (0.34 + 0.01 * ((v(c0) > 0.9) + 2 * (v(c1) > 0.9) + 4 * (v(c2) > 0.9) + 8 * (v(c3) > 0.9) + 16 * (v(c4) > 0.9)))
rout v vref_rx 1k
cdec vref_rx vss 2p
.ends vrefdac
