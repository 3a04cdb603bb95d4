# Dobbit logic: clocks, analog interface and crossings
current_design dobbit_phy

# clocks
create_clock -name wclk -period 10 [get_ports wclk]
create_clock -name clk200 -period 5 -waveform {0 2.5} [get_ports clk200]
create_clock -name clk200_b -period 5 -waveform {2.5 5} [get_ports clk200_b]
create_clock -name ck0 -period 2.5 -waveform {0 1.25} [get_ports ck0]
create_clock -name ck90 -period 2.5 -waveform {0.625 1.875} [get_ports ck90]
create_clock -name ck180 -period 2.5 -waveform {1.25 2.5} [get_ports ck180]
create_clock -name ck270 -period 2.5 -waveform {1.875 3.125} [get_ports ck270]

# clk200 and clk200_b come from ckdiv on ck0, so they follow ck0 at the ports by ckdiv's delay.
# The latest of each edge comes from the txser_window bench of commit dd74ced (schematic, ckdiv
# loaded as in the lane) at ss_125c_1v71 or at the same corner at -40 C, whichever is later:
# clk200 rise 313.8 ps (-40 C), fall 300.2 ps (125 C), clk200_b rise 306.4 ps and fall 320.6 ps
# (125 C). The earliest is ckdiv_delay_ps at ff_m40c_1v89 in the model's parameter file in
# tests/cases (192.7 ps, the clk200 rise). No run gives the other edges at ff. At both slow
# corners they lie within 36 ps of the rise, so every edge takes 192.7 less 36 ps, rounded down
# to 0.150 ns, as its earliest.
set_clock_latency -source -max -rise 0.314 [get_clocks clk200]
set_clock_latency -source -max -fall 0.301 [get_clocks clk200]
set_clock_latency -source -max -rise 0.307 [get_clocks clk200_b]
set_clock_latency -source -max -fall 0.321 [get_clocks clk200_b]
set_clock_latency -source -min 0.150 [get_clocks {clk200 clk200_b}]

# The strobe domain runs at a quarter of the 800 MHz strobe with no fixed phase to the others.
# clk4d follows clk4 by 5 ns less "clk4d before the next load" of the deser bench: 5000 - 3688 ps
# at ff_m40c_1v89, the shortest of the three corners (3662, 3618, 3688 ps at tt, ss, ff, clean-clone
# sign-off run of commit 6be6829, schematic).
create_clock -name clk4 -period 5 [get_ports clk4]
create_clock -name clk4d -period 5 -waveform {1.312 3.812} [get_ports clk4d]

# loads of the analog inputs that every output reaches, measured with the lane's fan-out
source $::env(DOBBIT_FLOW)/port_loads.sdc

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports whose other end is clocked by our own wclk tree (the controller, zq_clk's slicer) count
# from the tree's mean arrival once it is built.
source /opt/signoff/sdc.tcl
set wclk_tree [at_mean_arrival wclk]

# Controller flops sit beside the logic, so their inputs get one slow clock to q and a short
# wire. wr_req and wdata are sampled on the take edge (below), which leaves them no more.
set controller_inputs [get_ports {wr_req wdata[*] rd_req reg_addr[*] reg_wdata[*] reg_we rst_n}]
set controller_outputs [get_ports {rdata[*] rdata_valid reg_rdata[*] rd_cmd}]
set_input_delay -max 1 {*}$wclk_tree $controller_inputs
set_input_delay -min 0 {*}$wclk_tree $controller_inputs
set_output_delay -max 2 {*}$wclk_tree $controller_outputs
set_output_delay -min 0 {*}$wclk_tree $controller_outputs

# Transmit data and the write strobe pattern: ser2 takes da and db on the clk200 fall. The latest
# launch that still gives every bit right at din is 2513 ps after the clk200 rise at ckdiv's
# output at ss_125c_1v71 and -40 C, the worse of the two slow corners (2544 ps at 125 C), from the
# same txser_window runs. The next word may come as early as 2398 ps before its own rise there,
# so holding it to 0.2 ns after the rise, the start of the txser bench's own window, is tighter.
set serialiser_inputs [get_ports {d[*] dqs_d[*]}]
set_output_delay -max [expr {5.0 - 2.513}] -clock clk200 $serialiser_inputs
set_output_delay -min -0.2 -clock clk200 $serialiser_inputs

# Driver enables: oe and dqs_oe rise half a clk200 period before the first bit leaves ser4 and
# fall one period after the last, so they are given half a period. No bench gives the legs'
# enable timing.
set driver_enables [get_ports {oe en dqs_oe}]
set_output_delay -max 2.5 -clock clk200_b $driver_enables
set_output_delay -min 0 -clock clk200_b $driver_enables

# Codes, termination and rxen change only with nothing in flight. No bench gives a setup for
# them, so each is held to its clock's period.
set_output_delay 0 -clock clk200 [get_ports {p[*] n[*] r[*] s[*] c[*] v[*] term termdqs rxen}]
set_output_delay 0 {*}$wclk_tree [get_ports {zq_en zq_sel zq_swap zq_clk zp[*] zn[*] relring_en}]

# The slicer holds zq_q and zq_qb from its decision, within about 1 ns of zq_clk (zq_cal), until
# zq_clk falls on the edge that samples them. No sign-off run gives the slicer's clock to q.
set_input_delay -max 1 {*}$wclk_tree [get_ports {zq_q zq_qb}]
set_input_delay -min 0 {*}$wclk_tree [get_ports {zq_q zq_qb}]

# relring is asynchronous and goes through rel_cal's two-flop synchroniser, so it has no hold check
set_input_delay 0 {*}$wclk_tree [get_ports relring]
set_false_path -hold -from [get_ports relring]

# Deserialiser outputs: the last rq/fq change of a load comes 163 ps before clk4d at ff (211 and
# 282 ps at tt and ss), and the next load comes at least 3618 ps after clk4d (ss; 3662 and 3688 ps
# at tt and ff). Deser bench, clean-clone sign-off run of commit 6be6829, schematic.
set_input_delay -max [expr {5.0 - 0.163}] -clock clk4d [get_ports {rq[*] fq[*]}]
set_input_delay -min 3.618 -clock clk4d [get_ports {rq[*] fq[*]}]

# The gate's delay is trained out with its position, so it is held only to one 400 MHz period
# from the clock pin of its tap flop.
set_output_delay 0 -clock ck0 [get_ports gate]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks {ck0 ck90 ck180 ck270}] -to [get_ports gate]
set_false_path -hold -to [get_ports gate]

# crossings
# The phase search's own skew: clk200_b's latest latency at the clock pin of take_phase's wclk
# flop less wclk's earliest arrival at its D pin, at the worse corner. A positive skew makes the
# search see wclk early, so the take edge comes that much sooner after a wclk rise at the wclk
# tree. A negative one would give time and is not counted.
proc take_phase_skew {} {
  set flop [get_cells {u_take_phase.wclk_at_fall*}]
  if {[llength $flop] != 1} { error "take_phase_skew: [llength $flop] flops match the phase search" }
  sta::worst_slack_cmd max
  set clock_pin [lindex [get_pins -of_objects $flop -filter "lib_pin_name == CLK"] 0]
  set data_pin [lindex [get_pins -of_objects $flop -filter "lib_pin_name == D"] 0]
  set latest [::clock_arrival::edges [lindex [$clock_pin vertices] 0] rise max]
  set earliest [::clock_arrival::edges [lindex [$data_pin vertices] 0] rise min]
  set skew 0.0
  set corners 0
  dict for {key latency} $latest {
    lassign $key clock corner
    if {$clock ne "clk200_b"} continue
    if {![dict exists $earliest [list wclk $corner rise]]} { error "take_phase_skew: no wclk arrival at $corner" }
    set skew [expr {max($skew, $latency - [dict get $earliest [list wclk $corner rise]])}]
    incr corners
  }
  if {!$corners} { error "take_phase_skew: no clk200_b latency at the phase search" }
  return [sta::time_sta_ui $skew]
}
set take_skew [take_phase_skew]

# Take edges of clk200 lie 2.5 to 7.5 ns after a wclk rise as the search sees it. Every wclk
# signal into clk200 is either taken only on a take edge or sampled on every edge and used only
# from a take edge's sample, so it has the 2.5 ns of the worst phase less the search's skew.
set_max_delay [expr {2.5 - $take_skew}] -from [get_clocks wclk] -to [get_clocks clk200]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk200]

# take_phase samples wclk itself as data on clk200_b, followed by a second stage on clk200
set_max_delay 2.5 -from [get_clocks wclk] -to [get_clocks clk200_b]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk200_b]

# base toggles as the gate opens, ahead of the first FIFO write, and is read with the FIFO
set_max_delay 5 -from [get_clocks clk200] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks clk200] -to [get_clocks wclk]

# Training reads the FIFO one half wclk period later than the first offset that reads right,
# so the read path is held to that half period.
set_max_delay 5 -from [get_clocks clk4d] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks clk4d] -to [get_clocks wclk]

# rxen releases the write pointer's reset while the strobe clocks are stopped, at least one
# 2.5 ns hop before the gate opens and the first strobe edge can come. The pointer runs on clk4d.
set_max_delay 2.5 -from [get_clocks clk200] -to [get_clocks clk4d]
set_false_path -hold -from [get_clocks clk200] -to [get_clocks clk4d]

# rst_n is released with the controller idle. Within a wclk period of the release only the
# phase search moves, and a cycle's difference there moves its lock by one clk200 period, so
# the release is held to that period in every domain and has no removal check.
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The gate's position fields load only on apply, after a take edge that took no read and with
# none in flight, so the history is empty, both toggle copies are equal and the gate is low
# whatever the selects. The next take edge is the earliest to bring a command, and that reaches
# a flop one edge later, two clk200 periods after the apply.
set_max_delay 10 -from [get_cells {u_gate.fields*}]
set_false_path -hold -from [get_cells {u_gate.fields*}]

# rdlat moves only with no read in flight, and the first read that can use it is registered a
# wclk period later at the earliest
set_max_delay 10 -from [get_cells {u_regs.rdlat*}]
set_false_path -hold -from [get_cells {u_regs.rdlat*}]
