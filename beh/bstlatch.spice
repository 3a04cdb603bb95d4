* Behavioural stand-in for cells/bstlatch.spice, for closing the lane before the transistors; never used by a sign-off bench
* The release delay is fixed at about 200 ps; the r code is ignored.
.subckt bstlatch din en mon r0 r1 r2 s0 s1 s2 s3 b0 b1 b2 b3 vdd vss
aadc [din en mon s0 s1 s2 s3] [d e m t0 t1 t2 t3] adc
adel d dd del60
aedge [d dd] set xor2
amdl m md del200
aagree [md d] reset xnor2
alat set reset one NULL NULL boost NULL latch
aone one pull
ab0 [boost e t0] k0 and3
ab1 [boost e t1] k1 and3
ab2 [boost e t2] k2 and3
ab3 [boost e t3] k3 and3
adac [k0 k1 k2 k3] [b0 b1 b2 b3] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model del60 d_buffer(rise_delay=60p fall_delay=60p)
.model del200 d_buffer(rise_delay=200p fall_delay=200p)
.model xor2 d_xor(rise_delay=10p fall_delay=10p)
.model xnor2 d_xnor(rise_delay=10p fall_delay=10p)
.model latch d_srlatch(sr_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model pull d_pullup(load=1f)
.model and3 d_and(rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p)
.ends bstlatch
