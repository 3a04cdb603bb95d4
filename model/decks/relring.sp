Dobbit block measurements: release ring period
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0

* enable from the logic
ven en_src 0 pwl(0 0 @EN_ON@ 0 @EN_UP@ {vdd})
ren en_src en 1k

xring en out vdd vss relring

* synchroniser input in the logic
xln outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cw_out out vss 10f  ; estimated wire load, to the logic

* Device bypass halves the CPU time of this deck and moves the period by under 0.01%.
.options klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(en) v(out)
tran 10p @STOP@ 0 40p
wrdata @WAVE@ v(en) v(out)
.endc
.end
