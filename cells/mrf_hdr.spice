.subckt mrf_hdr en_n0 en_n1 en_n2 en_n3 dis vdd vvdd vss

* SEGMENT 0
* 4 x 5 um at L 0.18 saturates near 3.6 mA at ff 1.9 V 105 C with vvdd at 0,
* under the 4.5 mA that keeps the first wake step within the inrush limit.
xs0 vvdd en_n0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEGMENT 1
* 100 um on a gate that falls over about 4 ns. Segments 0 and 1 charge vvdd together with
* the periphery behind it, which takes about 10 pF once its drivers wake near mid-supply,
* so the second wake step draws the largest current. 150 um on a gate twice as fast drew
* 10.0 mA at ff in the whole macro.
xs1 vvdd g1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEGMENTS 2 AND 3
* 1,350 um each, 2,820 um in all, for the drop of vvdd while whole rows are written. They
* open on a charged vvdd, so their width adds little inrush. The fingers share their
* diffusions, which keeps the junctions on vvdd those of the first cut's 675 um each.
* L 0.18 because the hvt L 0.15 bin leaks five times more at ff 105 C and drives less.
xs2 vvdd g2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=270 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs3 vvdd g3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=270 ad=0.725 as=0.725 pd=5.29 ps=5.29

* SLOW GATE DRIVERS
* The gate falls through a weak long-channel nfet, so each segment opens over
* 2 to 4 ns. The short-channel pull-ups close a segment within a few ns at
* entry, while the discharge nfet is already on. hvt pfets keep the drivers'
* sleep leakage small, since their pfets see a full vdd off bias.
xi1p b1 en_n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
xi1n b1 en_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xd1p g1 b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* L 0.7 for segment 1: at L 0.5 its wake step peaked at 8.72 mA at ff 1.9 V -40 C once the phase
* generator lost its replica rows, which had loaded vvdd and slowed its ramp.
xd1n g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* Segments 2 and 3 carry 270 fingers each on a 4.5 um driver. Their gates are below a tenth
* of vdd 13.5 to 14.4 ns after the wake edge, before the first phase. Drivers twice as wide
* doubled the third wake step.
xi2p b2 en_n2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
xi2n b2 en_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xd2p g2 b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58 m=1
xd2n g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 m=1

xi3p b3 en_n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
xi3n b3 en_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xd3p g3 b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58 m=1
xd3n g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 m=1

* DISCHARGE
* Four 3 um fingers. With one, vvdd fell with a 3.6 ns time constant and the junctions of the
* header and of the driver wells, all on vdd, drew their displacement current for 30 ns of sleep.
xdis vvdd dis vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECOUPLING
* Every device carries its own m, even m=1, because ngspice passes an instance's m only to
* nested instances that have one, and a share of this header (m below 1) must scale them all.
* Two MIM plates of 37 x 37 um, 5.5 pF nominal and 6.2 pF at the high cap corner. The
* periphery adds about 10 pF of its own, which the wake steps are sized for.
xc0 vvdd vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37 m=1
xc1 vvdd vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37 m=1

.ends mrf_hdr
