.subckt mrf_latch bl_top bl_bot rst rel q vvdd vdd vss

* SET AND HOLD GATE
* x = not(bl_top and bl_bot and (hold or rst)), so a falling half bitline sets x whatever rst does.
* The set pfets are lvt and four times the width of the clear nfets, so x trips with the half
* bitline near 0.58 V at ss -40 C. Minimum svt pfets waited for it to fall to 0.32 V, which took
* 0.45 ns of the bitline's slow extracted fall. The trip stays far below the write dip of an
* unread row, and an lvt pfet on vvdd leaks nothing in sleep.
xsett x bl_top vvdd vvdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsetb x bl_bot vvdd vvdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xholdp x hold nh vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
xrstp nh rst vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
xclrt x bl_top n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.21
xclrb n1 bl_bot n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xholdn n2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42
xrstn n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.42

* FEEDBACK
* minimum size, it only holds x
xfbp hold x vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbn hold x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT GATE ON VDD
* rel gates the foot of the nand, so a floating x with rel low finds no path to vss. Every pfet
* with its source on vdd is hvt: in sleep an off svt pfet across the whole supply leaks about
* 130 nA per um at ff 105 C against about 1 nA for hvt.
xgatex z x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xgater z rel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* z falls on the read path, through two nfets in series
xgatenx z x nz vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.2646 pd=3.1 ps=0.21
xgatenr nz rel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.2646 as=0.3654 pd=0.21 ps=3.1
* rd rises through this pfet on a read of 1, into 10 fF of pin and 11 fF of route. Its source is
* on vvdd, so it can be svt: in sleep vvdd is discharged and z holds it off from vdd. Its well
* stays on vdd with the other output pfets, and rd's high level is vvdd.
xdrvp q z vvdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrvn q z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
