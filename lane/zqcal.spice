* Dobbit zq calibration: replica legs, comparator input select and swap, slicer
.subckt zqcal zq_en zq_sel zq_swap zq_clk zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5
+ zq vref zq_q zq_qb vdd vss

* pull-up replica into the external resistor
xrep_up vdd zq_en vss zp0 zp1 zp2 zp3 zp4 zp5 vss vss vss vss vss vss zq vdd vss drv_leg

* pull-down replica against a pull-up copy at the calibrated code
* Both legs are enabled by zq_sel alone, so the midpoint draws current only in the pull-down step.
xcopy_up vdd zq_sel vss zp0 zp1 zp2 zp3 zp4 zp5 vss vss vss vss vss vss mid vdd vss drv_leg
xrep_dn vss zq_sel vss vss vss vss vss vss vss zn0 zn1 zn2 zn3 zn4 zn5 mid vdd vss drv_leg
Cw_mid mid vss 10f  ; estimated wire load, two leg pads

* comparator
xswap zq mid vref zq_sel zq_swap inp inn vdd vss zqswap
xcmp inp inn zq_clk zq_q zq_qb vdd vss slicer
Cw_zq zq vss 20f  ; estimated wire load, pin to the replica
Cw_inp inp vss 5f  ; estimated wire load
Cw_inn inn vss 5f  ; estimated wire load
.ends zqcal
