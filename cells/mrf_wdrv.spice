.subckt mrf_wdrv d q q_n vvdd vss

* INPUT STAGE
* drives both output branches at a fanout of about 6
xpin dn d vvdd vvdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 m=2 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnin dn d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* Q OUTPUT
* Folded fingers, each drain shared by two fingers. The pfet feeds 16 storage nodes
* flipping against their pulldowns, so it is sized for the 10 % droop of wd, not for the edge.
xpq q dn vvdd vvdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=16 ad=0.29 as=0.29 pd=2.29 ps=2.29
xnq q dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=10 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* Q_N OUTPUT
xpmid dd dn vvdd vvdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 m=2 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnmid dd dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
* same as the q output, because writing a 0 sources the flipping current from wd_n
xpqn q_n dd vvdd vvdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=16 ad=0.29 as=0.29 pd=2.29 ps=2.29
xnqn q_n dd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=10 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
.ends
