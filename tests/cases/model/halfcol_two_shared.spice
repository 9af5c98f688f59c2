* mrf_halfcol, extracted by Magic
.subckt mrf_halfcol wwl_a wwl_a_n wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 bl_a_bot rd_a vvdd vdd vss
X0 net_9_9_9 wd_a0 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X1 net_q_0 wwl_a wd_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X2 net_n3_245_0_18 wwl_a net_nfa_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 net_9_9_9 wd_a1 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X4 net_q_1 wwl_a wd_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X5 net_n3_245_1_18 wwl_a net_nfa_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 net_n3_04_13_65 wd_a2 net_9_9_9 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94
+ as=0.10075 ps=0.94 w=0.55 l=0.15
X7 net_q_2 wwl_a wd_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X8 net_n3_245_2_18 wwl_a net_nfa_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 net_9_9_9 wd_a3 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X10 net_q_3 wwl_a wd_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X11 net_n3_245_3_18 wwl_a net_nfa_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 net_9_9_9 wd_a4 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X13 net_q_4 wwl_a wd_a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X14 net_n3_245_4_18 wwl_a net_nfa_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 net_9_9_9 wd_a5 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X16 net_q_5 wwl_a wd_a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X17 net_n3_245_5_18 wwl_a net_nfa_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 net_9_9_9 wd_a6 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X19 net_q_6 wwl_a wd_a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X20 net_n3_245_6_18 wwl_a net_nfa_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 net_9_9_9 wd_a7 net_n3_04_13_65 vss sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.94 as=0.10075 ps=0.94 w=0.55 l=0.15
X22 net_q_7 wwl_a wd_a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X23 net_n3_245_7_18 wwl_a net_nfa_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X24 net_n3_04_13_65 net_kb vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
C0 net_n3_04_13_65 vss 11.2f
.ends mrf_halfcol
