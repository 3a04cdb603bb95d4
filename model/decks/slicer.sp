Dobbit block measurements: slicer clock to q and sampling aperture
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0

* Each copy has its own clock through 50 ohm: one decision to set q, then the measured one.

* The complementary full-swing inputs, as the matched data path drives them,
* cross once near the measured clock edge at its own offset.
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save @SAVED@
tran 2p @STOP@ 0 20p
wrdata @WAVE@ @SAVED@
.endc
.end
