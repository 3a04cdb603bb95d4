* Behavioural stand-in for cells/dly.spice, for closing the lane before the transistors; never used by a sign-off bench
* Delay 60 ps plus 12 ps a code step from ideal lines; outb follows outa by 312 ps.
.subckt dly in c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd vss
bin n0 vss v = v(in)
rs0 n0 l0 50
t0 l0 vss e0 vss z0=50 td=1.2e-11
rl0 e0 vss 50
bm0 n1 vss v = v(c0) > 0.9 ? 2 * v(e0) : v(n0)
rs1 n1 l1 50
t1 l1 vss e1 vss z0=50 td=2.4e-11
rl1 e1 vss 50
bm1 n2 vss v = v(c1) > 0.9 ? 2 * v(e1) : v(n1)
rs2 n2 l2 50
t2 l2 vss e2 vss z0=50 td=4.8e-11
rl2 e2 vss 50
bm2 n3 vss v = v(c2) > 0.9 ? 2 * v(e2) : v(n2)
rs3 n3 l3 50
t3 l3 vss e3 vss z0=50 td=9.6e-11
rl3 e3 vss 50
bm3 n4 vss v = v(c3) > 0.9 ? 2 * v(e3) : v(n3)
rs4 n4 l4 50
t4 l4 vss e4 vss z0=50 td=1.92e-10
rl4 e4 vss 50
bm4 n5 vss v = v(c4) > 0.9 ? 2 * v(e4) : v(n4)
rs5 n5 l5 50
t5 l5 vss e5 vss z0=50 td=3.84e-10
rl5 e5 vss 50
bm5 n6 vss v = v(c5) > 0.9 ? 2 * v(e5) : v(n5)
rs6 n6 l6 50
t6 l6 vss e6 vss z0=50 td=7.68e-10
rl6 e6 vss 50
bm6 n7 vss v = v(c6) > 0.9 ? 2 * v(e6) : v(n6)
rs7 n7 l7 50
t7 l7 vss e7 vss z0=50 td=60p
rl7 e7 vss 50
ba outa vss v = v(vdd) * 0.5 * (1 + tanh((2 * v(e7) - 0.9) / 0.02))
bab outa_b vss v = v(vdd) * (1 - 0.5 * (1 + tanh((2 * v(e7) - 0.9) / 0.02)))
rsb n7 lb 50
tb lb vss eb vss z0=50 td=372p
rlb eb vss 50
bb outb vss v = v(vdd) * 0.5 * (1 + tanh((2 * v(eb) - 0.9) / 0.02))
bbb outb_b vss v = v(vdd) * (1 - 0.5 * (1 + tanh((2 * v(eb) - 0.9) / 0.02)))
.ends dly
