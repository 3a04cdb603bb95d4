Dobbit rxstrobe threshold against vref, strobe and data amplifier

vdd vdd 0 {vdd}
vrx vrx 0 {vdd}

* vref with its source resistance, stepped to both ends of the read swing
vref_src vref_src 0 {vdd/2}
rvs vref_src vref 100
cvref vref 0 2p

* bias currents from ideal sources, bench only
ibias_s vdd ibias_s 50u
ribias_s vdd ibias_s 1meg
ibias_d vdd ibias_d 50u
ribias_d vdd ibias_d 1meg

* one input through 50 ohm into both amplifiers
vin in_src 0 {vdd/2}
rin in_src in 50

* both amplifiers, the strobe one through its gate
* The slices load them with dlymatch and the delay line, which draw no current at DC. Their
* inverter chains sit at mid-rail around each crossing, and with them in the deck every sweep
* point needed gmin stepping (minutes a sweep), so the outputs carry only their wire.
xrxd in vref ibias_d vrx dq_o vrx 0 rxstrobe
xrxs in vref ibias_s gate dqs_o vrx 0 rxstrobe
rgate vdd gate 1k
cw_dq_o dq_o 0 2f
cw_dqs_o dqs_o 0 2f

.control
set num_threads=1

* third sits between the rails near each crossing, so each point gets more iterations
option itl2=400
op
let vh = v(vdd) / 2
let supply_ua_at_vref = -i(vrx) / 2 * 1e6
set vhalf = "$&vh"
echo "supply_ua_at_vref = $&supply_ua_at_vref"
destroy all

* At each vref a slow sweep from 100 mV below to 100 mV above it, where both outputs must rise
* once. The Vref search walks the threshold to the eye edges, about 150 mV either side of vdd/2.
set names = ( mid low high )
set shifts = ( 0 -0.15 0.15 )
set worst = 0
set k = 1
while $k <= 3
  let vr = $vhalf + $shifts[$k]
  let lo = vr - 0.1
  let hi = vr + 0.1
  set vr_now = "$&vr"
  set lo_now = "$&lo"
  set hi_now = "$&hi"
  alter vref_src dc = $vr_now
  dc vin $lo_now $hi_now 0.0005
  let tdq = -1
  let tdqs = -1
  meas dc tdq when v(dq_o)=$vhalf rise=1
  meas dc tdqs when v(dqs_o)=$vhalf rise=1
  if tdq < 0 | tdqs < 0
    echo "no rising output crossing within 100 mV of vref = $vr_now V"
    quit 1
  end
  let dq_mv = (tdq - $vr_now) * 1000
  let dqs_mv = (tdqs - $vr_now) * 1000
  echo "dq_offset_mv_$names[$k] = $&dq_mv"
  echo "dqs_offset_mv_$names[$k] = $&dqs_mv"
  if abs(dq_mv) > abs($worst)
    set worst = "$&dq_mv"
  end
  if abs(dqs_mv) > abs($worst)
    set worst = "$&dqs_mv"
  end
  destroy all
  let next = $k + 1
  set k = "$&next"
  destroy all
end
echo "threshold_offset_mv = $worst"
.endc
.end
