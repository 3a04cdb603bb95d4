Dobbit delay line at code 0 from a CMOS strobe: outb against outa

vdd vdd 0 {vdd}

* rail-to-rail strobe through the output resistance of the strobe amplifier, 60 ps edges
vstr str_src 0 pulse(0 {vdd} 1.21n 60p 60p 565p 1.25n)
rstr str_src dqs_o 100
cw_dqs_o dqs_o 0 3f

* code 0
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rc4 c4 0 1k
rc5 c5 0 1k
rc6 c6 0 1k

xdly dqs_o c0 c1 c2 c3 c4 c5 c6 outa outa_b outb outb_b vdd 0 dly

* slicers and deserialiser clocks as in the dly testbench
rdm vdd dm 10k
rdmb dm_b 0 10k
xsr dm dm_b outa qr qr_b vdd 0 slicer
xsf dm dm_b outa_b qf qf_b vdd 0 slicer
xlbb outb_b lbb vdd 0 clkload_deser
xlbb2 outb_b lbb2 vdd 0 clkload_deser
xlbb3 outb_b lbb3 vdd 0 clkload_deser
xlbb4 outb_b lbb4 vdd 0 clkload_deser

* about 10 fF of flip-flop clock input
.subckt clkload_deser clk y vdd vss
xn y clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp y clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

.control
set num_threads=1
op
let vh = v(vdd) / 2
set vhalf = "$&vh"
destroy all

* second strobe cycle, after the line has settled
tran 5p 5n 0 10p
let ta = -1
let tb = -1
let tab = -1
let tbb = -1
meas tran ta when v(outa)=$vhalf rise=2
meas tran tb when v(outb)=$vhalf rise=2
meas tran tab when v(outa_b)=$vhalf rise=2
meas tran tbb when v(outb_b)=$vhalf rise=2
if ta < 0 | tb < 0 | tab < 0 | tbb < 0
  echo "missing edge"
  quit 1
end
let outb_offset_ps = (tb - ta) * 1e12
let outb_b_offset_ps = (tbb - tab) * 1e12
echo "outb_offset_ps = $&outb_offset_ps"
echo "outb_b_offset_ps = $&outb_b_offset_ps"
.endc
.end
