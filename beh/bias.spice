* Behavioural stand-in for cells/bias.spice, for closing the lane before the transistors; never used by a sign-off bench
.subckt bias iref ibias_mon ibias_rx vdd vss
vsense iref ref 0
rref ref vss 10k
fmon vdd ibias_mon vsense -1
frx vdd ibias_rx vsense -1
.ends bias
