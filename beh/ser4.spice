* Behavioural stand-in for cells/ser4.spice, for closing the lane before the transistors; never used by a sign-off bench
* Retiming as in the cell: q0 on ck180, q1 on ck270, q2 on ck180 then ck0, q3 on ck180 then ck90.
* Slot i runs from the rising edge of its own phase to the next phase (ck_i and ck_(i+270) both high).
.subckt ser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss
aadc [q0 q1 q2 q3 ck0 ck90 ck180 ck270] [d0 d1 d2 d3 c0 c90 c180 c270] adc
af0 d0 c180 NULL NULL s0 NULL ff
af1 d1 c270 NULL NULL s1 NULL ff
af2 d2 c180 NULL NULL t2 NULL ff
af3 d3 c180 NULL NULL t3 NULL ff
ag2 t2 c0 NULL NULL s2 NULL ff
ag3 t3 c90 NULL NULL s3 NULL ff
aw0 [c0 c270 s0] w0 and3
aw1 [c90 c0 s1] w1 and3
aw2 [c180 c90 s2] w2 and3
aw3 [c270 c180 s3] w3 and3
aor [w0 w1 w2 w3] dd or4
adac [dd] [din] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model and3 d_and(rise_delay=20p fall_delay=20p)
.model or4 d_or(rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p)
.ends ser4
