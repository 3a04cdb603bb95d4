* Behavioural stand-in for cells/drv_leg.spice, for closing the lane before the transistors; never used by a sign-off bench
* A 200 ohm conductance to each rail, switched with about 80 ps edges; the trim code is ignored.
* Logic levels are smooth tanh steps so that a slow transistor input cannot stall the time step.
.subckt drv_leg d oe term p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 pad vdd vss
bupl upl vss v = v(vdd) * (1 - (1 - 0.5 * (1 + tanh((v(oe) - 0.9) / 0.02)) * 0.5 * (1 + tanh((v(d) - 0.9) / 0.02))) * (1 - 0.5 * (1 + tanh((v(term) - 0.9) / 0.02))))
bdnl dnl vss v = v(vdd) * (1 - (1 - 0.5 * (1 + tanh((v(oe) - 0.9) / 0.02)) * (1 - 0.5 * (1 + tanh((v(d) - 0.9) / 0.02)))) * (1 - 0.5 * (1 + tanh((v(term) - 0.9) / 0.02))))
rup upl up 1k
cup up vss 50f
rdn dnl dn 1k
cdn dn vss 50f
bpu vdd pad i = (v(up) / v(vdd)) * (v(vdd) - v(pad)) / 200
bpd pad vss i = (v(dn) / v(vdd)) * v(pad) / 200
cpad pad vss 40f
.ends drv_leg
