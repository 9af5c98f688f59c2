.subckt mrf_wldrv en ph clamp wl vvdd vdd vss

* NAND OF EN AND PH
* Small, because 32 of these hang on each phase line. Every pfet body is on vdd, so the
* wells stay reverse biased and add no charge to vvdd while it collapses and ramps.
xpen x en vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpph x ph vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnph x ph ns vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=0.21
xnen ns en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=2.58

* TAPER
xp1 y x vvdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 z y vvdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 m=2 ad=0.399 as=0.399 pd=3.04 ps=3.04
xn2 z y vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=2 ad=0.1813 as=0.1813 pd=1.54 ps=1.54

* OUTPUT
* folded fingers, sized for the 120 fF of a phase line and used unchanged on the wordlines
xp3 wl z vvdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
xn3 wl z vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* CLAMP
* holds wl low through sleep and the vvdd ramp, against leakage only
xclamp wl clamp vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
