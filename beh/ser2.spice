* Behavioural stand-in for cells/ser2.spice, for closing the lane before the transistors; never used by a sign-off bench
* Both bits are taken on the falling edge of clk200; q carries da while clk200 is low and db while it is high.
.subckt ser2 da db clk200 q vdd vss
aadc [da db clk200] [dda ddb dck] adc
ainv dck dckn inv
ala dda dck NULL NULL qa NULL latch
afb ddb dckn NULL NULL qb NULL ff
asa [qa dckn] pa and2
asb [qb dck] pb and2
aor [pa pb] dq or2
adac [dq] [q] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model latch d_dlatch(data_delay=60p enable_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model or2 d_or(rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p)
.ends ser2
