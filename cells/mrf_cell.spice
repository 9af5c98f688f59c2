* Bitcell whose read pulldown merges the same-phase write data (bypass) with the stored bit, so no mux sits at the bitline.
.subckt mrf_cell wwl_a wwl_a_n wd_a wd_a_n rwl_a rbl_a wwl_b wwl_b_n wd_b wd_b_n rwl_b rbl_b vdd vss

* STORAGE
* hvt pfets and long nfets cut hold leakage, and the weak pfet lets an nfet write port win
xpq q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqb qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE PORT A
* l=0.18 costs little write speed and cuts the off current into an idle or collapsed wd line
xwa q wwl_a wd_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwan qb wwl_a wd_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE PORT B
xwb q wwl_b wd_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwbn qb wwl_b wd_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READ STACK A
* The data devices share one contacted drain on the bitline. The selects are minimum width and
* share uncontacted diffusion with their data device, so the nodes that a data device at 1 hands
* to the bitline stay small. The foot is twice the select width because both branches share it.
xrad rbl_a q nqa vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xras nqa wwl_a_n nfa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
xrabd rbl_a wd_a nwa vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xrabs nwa wwl_a nfa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0609 pd=0.21 ps=0.71
xraf nfa rwl_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* READ STACK B
xrbd rbl_b q nqb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xrbs nqb wwl_b_n nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
xrbbd rbl_b wd_b nwb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xrbbs nwb wwl_b nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0609 pd=0.21 ps=0.71
xrbf nfb rwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends
