* Behavioural stand-in for cells/ckdiv.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt ckdiv ck0 clk200 clk200_b vdd vss
aadc [ck0] [dck] adc
adiv one dck NULL NULL q qn div
aone one pull
adac [q qn] [clk200 clk200_b] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pull d_pullup(load=1f)
.model div d_tff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p ic=0)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p)
.ends ckdiv
