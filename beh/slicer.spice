* Behavioural stand-in for cells/slicer.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt slicer inp inn clk q qb vdd vss
bcmp c vss v = 0.9 + 0.9 * tanh((v(inp) - v(inn)) / 0.005)
aadc [c clk] [dc dk] adc
aff dc dk NULL NULL dq dqb ff
adac [dq dqb] [q qb] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)
.ends slicer
