* Quarter-rate 4:1 serialiser with retiming, q0 to q3 leave din in that order
.subckt ser4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 din vdd vss

* local clocks of the retiming flops
XMc180n_n c180n ck180 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; switches and keepers of its flops
XMc180n_p c180n ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; 2:1 for equal edges
XMc180p_n c180p c180n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; switches and keepers of its flops
XMc180p_p c180p c180n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; 2:1 for equal edges
XMc270n_n c270n ck270 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; switches and keepers of its flops
XMc270n_p c270n ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; 2:1 for equal edges
XMc270p_n c270p c270n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; switches and keepers of its flops
XMc270p_p c270p c270n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; 2:1 for equal edges
XMc0n_n c0n ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                           ; switches and keepers of its flops
XMc0n_p c0n ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                           ; 2:1 for equal edges
XMc0p_n c0p c0n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                           ; switches and keepers of its flops
XMc0p_p c0p c0n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                           ; 2:1 for equal edges
XMc90n_n c90n ck90 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                        ; switches and keepers of its flops
XMc90n_p c90n ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; 2:1 for equal edges
XMc90p_n c90p c90n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                        ; switches and keepers of its flops
XMc90p_p c90p c90n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; 2:1 for equal edges

* q2 and q3 are taken on ck180 first, because their own slot edges fall where q changes
XMearly2_mtg_n q2 c180n early2_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88    ; over 1 ns to settle
XMearly2_mtg_p q2 c180p early2_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18       ; matches the n switch
XMearly2_minv_n early2_master_b early2_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMearly2_minv_p early2_master_b early2_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMearly2_mfb_pa early2_mfp early2_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_mfb_pb early2_master c180n early2_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_mfb_nb early2_master c180p early2_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_mfb_na early2_mfn early2_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_stg_n early2_master_b c180p early2_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMearly2_stg_p early2_master_b c180n early2_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMearly2_sinv_n early2_slave_b early2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMearly2_sinv_p early2_slave_b early2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMearly2_sfb_pa early2_sfp early2_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_sfb_pb early2_slave c180p early2_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_sfb_nb early2_slave c180n early2_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly2_sfb_na early2_sfn early2_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum

XMearly3_mtg_n q3 c180n early3_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88    ; over 1 ns to settle
XMearly3_mtg_p q3 c180p early3_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18       ; matches the n switch
XMearly3_minv_n early3_master_b early3_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMearly3_minv_p early3_master_b early3_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMearly3_mfb_pa early3_mfp early3_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_mfb_pb early3_master c180n early3_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_mfb_nb early3_master c180p early3_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_mfb_na early3_mfn early3_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_stg_n early3_master_b c180p early3_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMearly3_stg_p early3_master_b c180n early3_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMearly3_sinv_n early3_slave_b early3_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMearly3_sinv_p early3_slave_b early3_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMearly3_sfb_pa early3_sfp early3_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_sfb_pb early3_slave c180p early3_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_sfb_nb early3_slave c180n early3_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMearly3_sfb_na early3_sfn early3_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum

* slot flops, each clocked two slots before its own slot opens
XMslot0_mtg_n q0 c180n slot0_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88      ; over 1 ns to settle
XMslot0_mtg_p q0 c180p slot0_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18         ; matches the n switch
XMslot0_minv_n slot0_master_b slot0_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMslot0_minv_p slot0_master_b slot0_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot0_mfb_pa slot0_mfp slot0_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_mfb_pb slot0_master c180n slot0_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_mfb_nb slot0_master c180p slot0_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_mfb_na slot0_mfn slot0_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_stg_n slot0_master_b c180p slot0_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot0_stg_p slot0_master_b c180n slot0_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot0_sinv_n slot0_slave_b slot0_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMslot0_sinv_p slot0_slave_b slot0_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot0_sfb_pa slot0_sfp slot0_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_sfb_pb slot0_slave c180p slot0_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_sfb_nb slot0_slave c180n slot0_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_sfb_na slot0_sfn slot0_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot0_out_n slot0 slot0_slave vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; one branch of the mux
XMslot0_out_p slot0 slot0_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; 2:1 for equal edges

XMslot1_mtg_n q1 c270n slot1_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88      ; over 1 ns to settle
XMslot1_mtg_p q1 c270p slot1_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18         ; matches the n switch
XMslot1_minv_n slot1_master_b slot1_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMslot1_minv_p slot1_master_b slot1_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot1_mfb_pa slot1_mfp slot1_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_mfb_pb slot1_master c270n slot1_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_mfb_nb slot1_master c270p slot1_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_mfb_na slot1_mfn slot1_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_stg_n slot1_master_b c270p slot1_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot1_stg_p slot1_master_b c270n slot1_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot1_sinv_n slot1_slave_b slot1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMslot1_sinv_p slot1_slave_b slot1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot1_sfb_pa slot1_sfp slot1_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_sfb_pb slot1_slave c270p slot1_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_sfb_nb slot1_slave c270n slot1_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_sfb_na slot1_sfn slot1_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot1_out_n slot1 slot1_slave vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; one branch of the mux
XMslot1_out_p slot1 slot1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; 2:1 for equal edges

XMslot2_mtg_n early2_slave_b c0n slot2_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot2_mtg_p early2_slave_b c0p slot2_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot2_minv_n slot2_master_b slot2_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMslot2_minv_p slot2_master_b slot2_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot2_mfb_pa slot2_mfp slot2_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_mfb_pb slot2_master c0n slot2_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_mfb_nb slot2_master c0p slot2_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_mfb_na slot2_mfn slot2_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_stg_n slot2_master_b c0p slot2_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot2_stg_p slot2_master_b c0n slot2_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot2_sinv_n slot2_slave_b slot2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMslot2_sinv_p slot2_slave_b slot2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot2_sfb_pa slot2_sfp slot2_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_sfb_pb slot2_slave c0p slot2_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_sfb_nb slot2_slave c0n slot2_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_sfb_na slot2_sfn slot2_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot2_out_n slot2 slot2_slave vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; one branch of the mux
XMslot2_out_p slot2 slot2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; 2:1 for equal edges

XMslot3_mtg_n early3_slave_b c90n slot3_master vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot3_mtg_p early3_slave_b c90p slot3_master vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot3_minv_n slot3_master_b slot3_master vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; drives the slave switch only
XMslot3_minv_p slot3_master_b slot3_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot3_mfb_pa slot3_mfp slot3_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_mfb_pb slot3_master c90n slot3_mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_mfb_nb slot3_master c90p slot3_mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_mfb_na slot3_mfn slot3_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_stg_n slot3_master_b c90p slot3_slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; over 1 ns to settle
XMslot3_stg_p slot3_master_b c90n slot3_slave vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; matches the n switch
XMslot3_sinv_n slot3_slave_b slot3_slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; keeper and one inverter or switch
XMslot3_sinv_p slot3_slave_b slot3_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; 2:1 for equal edges
XMslot3_sfb_pa slot3_sfp slot3_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_sfb_pb slot3_slave c90p slot3_sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_sfb_nb slot3_slave c90n slot3_sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_sfb_na slot3_sfn slot3_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper, minimum
XMslot3_out_n slot3 slot3_slave vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; one branch of the mux
XMslot3_out_p slot3 slot3_slave vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; 2:1 for equal edges

* slot gates, low while ck_i and ck_(i+3) are high and the slot bit is 1
XMg0_ne slot0_g ck0 g0_n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; turn-on edge nearest the output
XMg0_nl g0_n2 ck270 g0_n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; three in series
XMg0_nd g0_n1 slot0 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                       ; three in series
XMg0_pe slot0_g ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                     ; sized to match the fall
XMg0_pl slot0_g ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; ends the slot, sized to match the fall
XMg0_pd slot0_g slot0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; same as the clock inputs
XMg1_ne slot1_g ck90 g1_n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                    ; turn-on edge nearest the output
XMg1_nl g1_n2 ck0 g1_n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                       ; three in series
XMg1_nd g1_n1 slot1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                       ; three in series
XMg1_pe slot1_g ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                    ; sized to match the fall
XMg1_pl slot1_g ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                     ; ends the slot, sized to match the fall
XMg1_pd slot1_g slot1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; same as the clock inputs
XMg2_ne slot2_g ck180 g2_n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; turn-on edge nearest the output
XMg2_nl g2_n2 ck90 g2_n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                      ; three in series
XMg2_nd g2_n1 slot2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                       ; three in series
XMg2_pe slot2_g ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; sized to match the fall
XMg2_pl slot2_g ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                    ; ends the slot, sized to match the fall
XMg2_pd slot2_g slot2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; same as the clock inputs
XMg3_ne slot3_g ck270 g3_n2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; turn-on edge nearest the output
XMg3_nl g3_n2 ck180 g3_n1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                     ; three in series
XMg3_nd g3_n1 slot3 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                       ; three in series
XMg3_pe slot3_g ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; sized to match the fall
XMg3_pl slot3_g ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; ends the slot, sized to match the fall
XMg3_pd slot3_g slot3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58                   ; same as the clock inputs

* Even and odd slots are merged first, so the two gates that hand over at a slot edge
* always meet in the final NOR and never inside one NAND. Every series pair is split in two
* halves with the inputs in swapped order, so both inputs see the same delay.
XMeven0_na even slot0_g even_n0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; half of a two-high stack
XMeven0_nb even_n0 slot2_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                ; half of a two-high stack
XMeven1_na even slot2_g even_n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; half of a two-high stack
XMeven1_nb even_n1 slot0_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                ; half of a two-high stack
XMeven_pa even slot0_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                    ; sized with the n side for equal edges
XMeven_pb even slot2_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                    ; sized with the n side for equal edges
XModd0_na odd slot1_g odd_n0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                  ; half of a two-high stack
XModd0_nb odd_n0 slot3_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                  ; half of a two-high stack
XModd1_na odd slot3_g odd_n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                  ; half of a two-high stack
XModd1_nb odd_n1 slot1_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                  ; half of a two-high stack
XModd_pa odd slot1_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                      ; sized with the n side for equal edges
XModd_pb odd slot3_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                      ; sized with the n side for equal edges

* merge and output buffer
XMmerge0_pa merge_p0 even vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58                 ; half of a two-high stack
XMmerge0_pb merge odd merge_p0 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58                ; half of a two-high stack
XMmerge1_pa merge_p1 odd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58                  ; half of a two-high stack
XMmerge1_pb merge even merge_p1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58               ; half of a two-high stack
XMmerge_na merge even vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; sized with the p side for equal edges
XMmerge_nb merge odd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                      ; sized with the p side for equal edges
XMbuf1_n merge_b merge vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                    ; fanout about 3
XMbuf1_p merge_b merge vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58                  ; sized with the n side for equal din edges
XMbuf2_n din_b merge_b vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58                  ; fanout about 3
XMbuf2_p din_b merge_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58                 ; sized with the n side for equal din edges
XMout_n din din_b vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58                        ; 170 fF in about 70 ps
XMout_p din din_b vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58                      ; sized with the n side for equal din edges

.ends ser4
