* 2:1 latch multiplexer, da while clk200 is low and db while it is high
.subckt ser2 da db clk200 q vdd vss

* local clock
XMckb_n ckb clk200 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                        ; one gate on clk200, also drives the mux
XMckb_p ckb clk200 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; 2:1 for equal edges
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                           ; drives five switches, three keepers and ckc
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58                             ; 2:1 for equal edges
XMckc_n ckc ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                            ; complement for the latches
XMckc_p ckc ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                            ; 2:1 for equal edges

* da latch, open while clk200 is high, holds da from the falling edge
XMatg_n da ck early vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                      ; 1 ns to settle
XMatg_p da ckc early vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                        ; matches the n switch
XMainv_n early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88               ; drives one mux switch
XMainv_p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                  ; 2:1 for equal edges
XMafb_pa early_fp early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum
XMafb_pb early ck early_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42               ; keeper, minimum
XMafb_nb early ckc early_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMafb_na early_fn early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            ; keeper, minimum

* db flop on the falling edge, master
XMbtg_n db ck late vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                       ; 1 ns to settle
XMbtg_p db ckc late vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                         ; matches the n switch
XMbinv_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                 ; drives the slave switch only
XMbinv_p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                    ; 2:1 for equal edges
XMbfb_pa late_fp late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMbfb_pb late ck late_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42                 ; keeper, minimum
XMbfb_nb late ckc late_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42                ; keeper, minimum
XMbfb_na late_fn late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum

* db flop, slave, open while clk200 is low
XMstg_n late_b ckc hold vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                  ; 2.5 ns to settle
XMstg_p late_b ck hold vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                      ; matches the n switch
XMsinv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88                 ; drives the keeper and one inverter
XMsinv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                    ; 2:1 for equal edges
XMsfb_pa hold_fp hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMsfb_pb hold ckc hold_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42                ; keeper, minimum
XMsfb_nb hold ck hold_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42                 ; keeper, minimum
XMsfb_na hold_fn hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              ; keeper, minimum
XMhold_n hold_o hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88               ; buffers the storage node from the mux
XMhold_p hold_o hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18                  ; 2:1 for equal edges

* output mux on the inverted bits, early_b while clk200 is low, hold_o while high,
* switched by ckb and ck to keep the clock to q path two gates short
XMmxa_n early_b ckb mux vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                       ; sets the clock to q delay
XMmxa_p early_b ck mux vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; matches the n switch
XMmxb_n hold_o ck mux vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                         ; same as the da side
XMmxb_p hold_o ckb mux vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; same as the da side
XMq_n q mux vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                               ; one ser4 flop input and wire
XMq_p q mux vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                               ; 2:1 for equal edges

.ends ser2
