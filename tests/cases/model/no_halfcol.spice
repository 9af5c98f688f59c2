.subckt mrf_pch bl pch_n vvdd vss
xpre bl pch_n vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt mrf_wdrv d q q_n vvdd vss
xa q_n d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mrf_wdrv
