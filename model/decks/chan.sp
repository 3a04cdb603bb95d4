Dobbit block measurements: write and read step responses of the channel
.include @CHANNEL@

* write: 50 ohm Thevenin source at the controller pad, DRAM ends in 100 ohm to each rail
* The rails are AC grounds, so they are tied to 0 and the source steps by 1 V.
vwrite wsrc 0 pwl(0 0 @WRITE_START@ 0 @WRITE_END@ 1)
rwrite wsrc wnear 50
xwrite wnear wfar dqchan
rwrite_up wfar 0 100
rwrite_dn wfar 0 100

* read: 34 ohm source at the DRAM pad, controller termination of 100 ohm to each rail
vread rsrc 0 pwl(0 0 @READ_START@ 0 @READ_END@ 1)
rread rsrc rfar 34
xread rnear rfar dqchan
rread_up rnear 0 100
rread_dn rnear 0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran @DT@ @STOP@ 0 @DT@
wrdata @WAVE@ v(wfar) v(rnear)
.endc
.end
