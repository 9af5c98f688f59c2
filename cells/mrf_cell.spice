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
* Junctions are those of the drawn cell's extraction (rbl 0.214 um2 and 1.88 um a cell, nqa and
* nwa 0.202 um2 and 1.88 um each, nfa 0.487 um2 and 5.68 um), split evenly between the devices
* that share a node, so the undrawn half reads no faster than the drawn one.
xrad rbl_a q nqa vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.107 as=0.101 pd=0.94 ps=0.94
xras nqa wwl_a_n nfa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.101 as=0.1623 pd=0.94 ps=1.893
xrabd rbl_a wd_a nwa vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.107 as=0.101 pd=0.94 ps=0.94
xrabs nwa wwl_a nfa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.101 as=0.1623 pd=0.94 ps=1.893
xraf nfa rwl_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1624 as=0.2436 pd=1.894 ps=2.26

* READ STACK B
xrbd rbl_b q nqb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.107 as=0.101 pd=0.94 ps=0.94
xrbs nqb wwl_b_n nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.101 as=0.1623 pd=0.94 ps=1.893
xrbbd rbl_b wd_b nwb vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.107 as=0.101 pd=0.94 ps=0.94
xrbbs nwb wwl_b nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.101 as=0.1623 pd=0.94 ps=1.893
xrbf nfb rwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1624 as=0.2436 pd=1.894 ps=2.26
.ends
