* StrongARM slicer with a push-pull set-reset output
.subckt slicer inp inn clk q qb vdd vss

* tail and input pair
* The pair is low Vt because a standard-Vt pair has about 0.1 V of overdrive at slow devices,
* -40 C and an input near 0.8 V, which made the low side of vref decide in 190 ps before the
* output stage. Its area keeps the offset sigma near 6 mV.
Xtail  tail clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.80 ad=5.80 ps=40.58 pd=40.58 ; strong tail for clk to q at slow
Xinp   dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; low Vt, see below
Xinn   din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; matched to Xinp

* regenerative pair
Xrn_p  outn outp dip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; latch nfet, a quarter of the input pair
Xrn_n  outp outn din vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; matched to Xrn_p
Xrp_p  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; latch pfet restores the high side
Xrp_n  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to Xrp_p

* reset while clk is low
Xpre_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; output precharge within half a period at slow
Xpre_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; matched to Xpre_op
Xpre_dp dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears the pair drains so no memory is left
Xpre_dn din clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matched to Xpre_dp

* set-reset output stage
Xsp_n  sp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; high-skew inverter, trips early as outn falls
Xsp_p  sp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide pfet sets the skew and turns the qb pull-down on fast
Xsn_n  sn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; mirror of Xsp_n
Xsn_p  sn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; mirror of Xsp_p
Xq_up  q outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; sets q straight from the falling outn
Xq_dn  q sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; single device, not a series pair, for a fast fall
Xqb_up qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; mirror of Xq_up
Xqb_dn qb sp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; mirror of Xq_dn

* keeper holds q through reset
Xkq_n  qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak, the drivers above overpower it
Xkq_p  qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak
Xkb_n  q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak
Xkb_p  q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak

Cw_outp outp vss 1f ; estimated wire load
Cw_outn outn vss 1f ; estimated wire load
Cw_q    q vss 2f    ; estimated wire load
Cw_qb   qb vss 2f   ; estimated wire load
.ends
