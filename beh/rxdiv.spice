* Behavioural stand-in for cells/rxdiv.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt rxdiv clk en clk4 vdd vss
aadc [clk en] [dk de] adc
anen de rst inv
ab0 c0n dk NULL rst c0 c0n ff
ax1 [c0 c1] n1 xor2
ab1 n1 dk NULL rst c1 NULL ff
aout [c0 c1] k and2
adac [k] [clk4] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model xor2 d_xor(rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=10p fall_delay=10p ic=0)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
.ends rxdiv
