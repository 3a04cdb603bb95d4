Dobbit block measurements: receive divider and deserialisers
.include @HEADER@
.include @NETLIST@

* receive supply, measured
vdd vdd 0 {vdd}
vss vss 0 0

* delayed strobe tap outb_b at 800 MHz through 50 ohm
vobb obb_src 0 pulse({vdd} 0 @OUTB@ @CLOCK_EDGE@ @CLOCK_EDGE@ @CLOCK_HIGH@ @PERIOD@)
robb obb_src outb_b 50

* read enable opens before the first strobe edge
ven en_src 0 pwl(0 0 @EN_ON@ 0 @EN_UP@ {vdd})
ren en_src en 1k

* slicer decisions, changing halfway between outb_b rises; every load changes every output
vqr qr_src 0 pwl(@QR@)
vqf qf_src 0 pwl(@QF@)
rqr qr_src qr 1k
rqf qf_src qf 1k

* divider and deserialisers, as in the receive slice
@DIVIDER@
xdrise qr outb_b clk4 rq0 rq1 rq2 rq3 vdd vss deser4
xdfall qf outb_b clk4 fq0 fq1 fq2 fq3 vdd vss deser4
cw_clk4 clk4 vss 20f  ; estimated wire load, clock to the logic

* FIFO inputs in the logic
@LOADS@

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save @SAVED@ i(vdd)
tran 10p @STOP@ 0 40p
wrdata @WAVE@ @SAVED@ i(vdd)
.endc
.end
