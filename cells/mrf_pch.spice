.subckt mrf_pch bl pch_n vvdd vss

* PRECHARGE
* restores a fully discharged half bitline in well under 1 ns at ss
xpre bl pch_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* KEEPER
* the sense inverter only steers the keeper gate, so it is minimum size
xsensep kb bl vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensen kb bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel keeps it a few uA, above the leakage of 16 stacks at ff 105 C and far below one read stack at ss
xkeep bl kb vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
