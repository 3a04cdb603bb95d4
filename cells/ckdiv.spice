* Divide-by-two of ck0 with complementary outputs
.subckt ckdiv ck0 clk200 clk200_b vdd vss

* local clock
XMckn_n ckn ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                           ; drives four transmission gates and two keepers
XMckn_p ckn ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                           ; 2:1 for equal edges
XMckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                           ; same load as ckn
XMckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                           ; 2:1 for equal edges

* toggle feedback, a buffered copy of slave so the master never shares charge with it
XMtgl_n toggle slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88               ; drives one switch
XMtgl_p toggle slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                  ; 2:1 for equal edges

* master latch, open while ck0 is low
XMmtg_n toggle ckn master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                ; small switch, 2.5 ns to settle
XMmtg_p toggle ckp master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                   ; matches the n switch
XMminv_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88             ; drives the slave switch only
XMminv_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                ; 2:1 for equal edges
XMmfb_pa master_fp master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42          ; keeper, minimum
XMmfb_pb master ckn master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum
XMmfb_nb master ckp master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum
XMmfb_na master_fn master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42          ; keeper, minimum

* slave latch, open while ck0 is high
XMstg_n master_b ckp slave vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                    ; sets the clock to output delay
XMstg_p master_b ckn slave vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                    ; matches the n switch
XMsinv_n slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88               ; keeper and two inverters
XMsinv_p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                  ; 2:1 for equal edges
XMsfb_pa slave_fp slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum
XMsfb_pb slave ckp slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMsfb_nb slave ckn slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMsfb_na slave_fn slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum

* clk200 buffer
XMob1_n clk200_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88               ; fanout about 4
XMob1_p clk200_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                  ; 2:1 for equal edges
XMob2_n clk200 clk200_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; four ser2 and 30 fF of wire
XMob2_p clk200 clk200_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58                 ; about 2.2:1 for equal edges

* clk200_b buffer, the same chain on slave_b
XMbb1_n clk200_bn slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88            ; fanout about 4
XMbb1_p clk200_bn slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18               ; 2:1 for equal edges
XMbb2_n clk200_b clk200_bn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; same as clk200
XMbb2_p clk200_b clk200_bn vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58              ; same as clk200

.ends ckdiv
