* Behavioural stand-in for cells/padmon.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt padmon pad vref ibias mon vdd vss
rbias ibias vss 10k
bcmp c vss v = 0.9 + 0.9 * tanh((v(pad) - v(vref)) / 0.02)
rc c cf 1k
ccf cf vss 60f
bout mon vss v = v(vdd) * 0.5 * (1 + tanh((v(cf) - 0.9) / 0.02))
.ends padmon
