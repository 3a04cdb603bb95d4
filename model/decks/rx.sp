Dobbit block measurements: strobe delay at a subset of codes and the matched data path
.include @HEADER@
.include @NETLIST@

* receive supply, measured
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* DQS and DQ from 50 ohm, 150 mV about Vref, 100 ps edges: in each slot a preamble, one strobe
* cycle and one data edge aligned with the strobe's rising edge
vdqs dqs_src 0 pwl(@DQS@)
rdqs dqs_src dqs 50
vdq dq_src 0 pwl(@DQ@)
rdq dq_src dq 50

* Vref divider with its source resistance
rvt vbench vref_div 2k
rvb vref_div 0 2k
rvs vref_div vref 100
cvref vref 0 2p

* bias currents from the bench
ibs vbench ibias_s 50u
ribs vbench ibias_s 1meg
ibd vbench ibias_d 50u
ribd vbench ibias_d 1meg

* read gate open throughout
rgate vdd gate 1k

* delay code, stepped between slots while the strobe is quiet
@CODES@

* strobe path
xrxs dqs vref ibias_s gate dqs_o vdd vss rxstrobe
xdly dqs_o c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd vss dly

* matched data path into the rise and fall slicers
@DATA_PATH@

* outb_b loads: both deserialisers and the divider
xlbb0 outb_b lbb0 vdd vss clkload_deser
xlbb1 outb_b lbb1 vdd vss clkload_deser
xlbb2 outb_b lbb2 vdd vss clkload_deser

* about 10 fF of flip-flop clock input
.subckt clkload_deser clk y vdd vss
xn y clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp y clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

* Device bypass halves the CPU time of this deck and moves its delays by under 3 ps.
.options klu bypass=1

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
