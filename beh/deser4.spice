* Behavioural stand-in for cells/deser4.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt deser4 d clk ld q0 q1 q2 q3 vdd vss
aadc [d clk ld] [dd dk dl] adc
as3 dd dk NULL NULL s3 NULL ff
as2 s3 dk NULL NULL s2 NULL ff
as1 s2 dk NULL NULL s1 NULL ff
anl dl nl inv
am0 [dl s1] a0 and2
ak0 [nl o0] h0 and2
ao0 [a0 h0] m0 or2
am1 [dl s2] a1 and2
ak1 [nl o1] h1 and2
ao1 [a1 h1] m1 or2
am2 [dl s3] a2 and2
ak2 [nl o2] h2 and2
ao2 [a2 h2] m2 or2
am3 [dl dd] a3 and2
ak3 [nl o3] h3 and2
ao3 [a3 h3] m3 or2
aq0 m0 dk NULL NULL o0 NULL ff
aq1 m1 dk NULL NULL o1 NULL ff
aq2 m2 dk NULL NULL o2 NULL ff
aq3 m3 dk NULL NULL o3 NULL ff
adac [o0 o1 o2 o3] [q0 q1 q2 q3] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=10p fall_delay=10p ic=0)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
.ends deser4
