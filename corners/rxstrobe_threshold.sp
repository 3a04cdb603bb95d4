Dobbit rxstrobe switching threshold against vref, data amplifier as in the receive slice

vdd vdd 0 {vdd}

* vref divider with its source resistance
rvt vdd vref_div 2k
rvb vref_div 0 2k
rvs vref_div vref 100
cvref vref 0 2p

* bias current from an ideal source, bench only
ibias vdd ibias 50u
ribias vdd ibias 1meg

* input swept slowly through a 50 ohm source, gate held open
vin in_src 0 {vdd/2}
rin in_src in 50

xrx in vref ibias vdd out vdd 0 rxstrobe
xmatch out dm dm_b vdd 0 dlymatch
cw_out out 0 2f

.control
set num_threads=1
op
let vh = v(vdd) / 2
set vhalf = "$&vh"
let vr = v(vref)
set vref_now = "$&vr"
let sb = v(xrx.sb)
let amp = v(xrx.amp)
echo "sb_at_vref_v = $&sb"
echo "amp_at_vref_v = $&amp"

* threshold: input where the output crosses vdd/2
dc vin 0.5 1.3 0.0005
let thr = -1
meas dc thr when v(out)=$vhalf cross=1
if thr < 0
  echo "no output crossing"
  quit 1
end
let offset_mv = (thr - $vref_now) * 1000
echo "threshold_v = $&thr"
echo "threshold_offset_mv = $&offset_mv"
.endc
.end
