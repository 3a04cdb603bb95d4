* Behavioural stand-in for cells/ser4.spice, for closing the lane before the transistors; never used by a sign-off bench
* All inputs are taken on ck180; q2 and q3 are taken again on ck270 and ck0 so that each is
* steady through its slot. Slots: q0 ck270..ck0, q1 ck0..ck90, q2 ck90..ck180, q3 ck180..ck270.
.subckt ser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss
aadc [q0 q1 q2 q3 ck0 ck90 ck180 ck270] [d0 d1 d2 d3 c0 c90 c180 c270] adc
af0 d0 c180 NULL NULL s0 NULL ff
af1 d1 c180 NULL NULL s1 NULL ff
af2 d2 c180 NULL NULL t2 NULL ff
af3 d3 c180 NULL NULL t3 NULL ff
ag2 t2 c270 NULL NULL s2 NULL ff
ag3 t3 c0 NULL NULL s3 NULL ff
ai0 c0 n0 inv
ai90 c90 n90 inv
ai180 c180 n180 inv
ai270 c270 n270 inv
aw0 [c270 n0 s0] w0 and3
aw1 [c0 n90 s1] w1 and3
aw2 [c90 n180 s2] w2 and3
aw3 [c180 n270 s3] w3 and3
aor [w0 w1 w2 w3] dd or4
adac [dd] [din] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model and3 d_and(rise_delay=20p fall_delay=20p)
.model or4 d_or(rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p)
.ends ser4
