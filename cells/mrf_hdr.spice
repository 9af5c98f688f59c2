.subckt mrf_hdr en_n0 en_n1 en_n2 en_n3 dis vdd vvdd vss

* SEGMENT 0
* 4 x 5 um at L 0.18 saturates near 3.6 mA at ff 1.9 V 105 C with vvdd at 0,
* under the 4.5 mA that keeps the first wake step within the inrush limit.
xs0 vvdd en_n0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEGMENT 1
* 150 um. At ss segment 0 leaves vvdd near 0.75 V at 5 ns, and 300 um here
* drew 10.6 mA. Half the width opens later on the same gate ramp and finishes
* charging vvdd well before segments 2 and 3.
xs1 vvdd g1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEGMENTS 2 AND 3
* 675 um each, 1,520 um in all. L 0.18 because the hvt L 0.15 bin leaks five
* times more at ff 105 C and drives less.
xs2 vvdd g2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=135 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3 vvdd g3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 m=135 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SLOW GATE DRIVERS
* The gate falls through a weak long-channel nfet, so each segment opens over
* about 2 ns. The short-channel pull-ups close a segment within a few ns at
* entry, while the discharge nfet is already on. hvt pfets keep the drivers'
* sleep leakage small, since their pfets see a full vdd off bias.
xi1p b1 en_n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n b1 en_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p g1 b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate ramp of about 2 ns at tt

xi2p b2 en_n2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n b2 en_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p g2 b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ segment 1's ramp rate on 4.5 times the gate
xd2n g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58

xi3p b3 en_n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n b3 en_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p g3 b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58
xd3n g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58

* DISCHARGE
* Four 3 um fingers. With one, vvdd fell with a 3.6 ns time constant and the junctions of the
* header and of the driver wells, all on vdd, drew their displacement current for 30 ns of sleep.
xdis vvdd dis vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECOUPLING
* Two MIM plates of 37 x 37 um, 5.5 pF nominal and 6.2 pF at the high cap
* corner, which with the junctions on vvdd and the 3 pF periphery stays under 10 pF
xc0 vvdd vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xc1 vvdd vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

.ends mrf_hdr
