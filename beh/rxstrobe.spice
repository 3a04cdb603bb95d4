* Behavioural stand-in for cells/rxstrobe.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt rxstrobe dqs vref ibias gate dqs_o vdd vss
rbias ibias vss 10k
bcmp c vss v = 0.5 * (1 + tanh((v(gate) - 0.9) / 0.02)) * (0.9 + 0.9 * tanh((v(dqs) - v(vref)) / 0.02))
rc c cf 1k
ccf cf vss 50f
bout dqs_o vss v = v(vdd) * 0.5 * (1 + tanh((v(cf) - 0.9) / 0.02))
.ends rxstrobe
