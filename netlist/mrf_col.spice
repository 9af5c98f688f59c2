.subckt mrf_col vvdd vdd vss wwl_a wwl_a_n wwl_b wwl_b_n wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6
+ wd_a7 wd_a8 wd_a9 wd_a10 wd_a11 wd_a12 wd_a13 wd_a14 wd_a15 wd_a_n0 wd_a_n1 wd_a_n2 wd_a_n3
+ wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 wd_a_n8 wd_a_n9 wd_a_n10 wd_a_n11 wd_a_n12 wd_a_n13 wd_a_n14
+ wd_a_n15 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11
+ rwl_a12 rwl_a13 rwl_a14 rwl_a15 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b8 wd_b9 wd_b10
+ wd_b11 wd_b12 wd_b13 wd_b14 wd_b15 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3 wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7
+ wd_b_n8 wd_b_n9 wd_b_n10 wd_b_n11 wd_b_n12 wd_b_n13 wd_b_n14 wd_b_n15 rwl_b0 rwl_b1 rwl_b2 rwl_b3
+ rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15 pch_a_n
+ pch_b_n rst_a rst_b rel rd_a rd_b

* TOP HALF, ROWS 0 TO 7
xh wwl_a wwl_a_n wwl_b wwl_b_n wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a_n0 wd_a_n1
+ wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5
+ rwl_a6 rwl_a7 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3
+ wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ bl_a_bot bl_b_bot pch_a_n pch_b_n rst_a rst_b rel rd_a rd_b vvdd vdd vss mrf_halfcol

* BOTTOM HALF, ROWS 8 TO 15
xc8 wwl_a wwl_a_n wd_a8 wd_a_n8 rwl_a8 bl_a_bot wwl_b wwl_b_n wd_b8 wd_b_n8 rwl_b8 bl_b_bot vdd vss mrf_cell
xc9 wwl_a wwl_a_n wd_a9 wd_a_n9 rwl_a9 bl_a_bot wwl_b wwl_b_n wd_b9 wd_b_n9 rwl_b9 bl_b_bot vdd vss mrf_cell
xc10 wwl_a wwl_a_n wd_a10 wd_a_n10 rwl_a10 bl_a_bot wwl_b wwl_b_n wd_b10 wd_b_n10 rwl_b10 bl_b_bot vdd vss mrf_cell
xc11 wwl_a wwl_a_n wd_a11 wd_a_n11 rwl_a11 bl_a_bot wwl_b wwl_b_n wd_b11 wd_b_n11 rwl_b11 bl_b_bot vdd vss mrf_cell
xc12 wwl_a wwl_a_n wd_a12 wd_a_n12 rwl_a12 bl_a_bot wwl_b wwl_b_n wd_b12 wd_b_n12 rwl_b12 bl_b_bot vdd vss mrf_cell
xc13 wwl_a wwl_a_n wd_a13 wd_a_n13 rwl_a13 bl_a_bot wwl_b wwl_b_n wd_b13 wd_b_n13 rwl_b13 bl_b_bot vdd vss mrf_cell
xc14 wwl_a wwl_a_n wd_a14 wd_a_n14 rwl_a14 bl_a_bot wwl_b wwl_b_n wd_b14 wd_b_n14 rwl_b14 bl_b_bot vdd vss mrf_cell
xc15 wwl_a wwl_a_n wd_a15 wd_a_n15 rwl_a15 bl_a_bot wwl_b wwl_b_n wd_b15 wd_b_n15 rwl_b15 bl_b_bot vdd vss mrf_cell
xpch_a_bot bl_a_bot pch_a_n vvdd vss mrf_pch
xpch_b_bot bl_b_bot pch_b_n vvdd vss mrf_pch

* WIRE LOADS
* The bottom half is to be drawn as the mirror of the top half, so it carries the wiring that
* the extraction of the drawn half gives (signoff/halfcol.toml, every coupling counted as a
* load to ground): on each bitline 10.3 fF, bl_top's 12.06 fF less the 1.74 fF run inside the
* latch that the drawn bl_bot already carries, 20.0 fF on wwl and 12.6 fF on wwl_n. The top half
* is simulated from its extracted layout.
cbl_a_bot bl_a_bot vss 10.3f
cbl_b_bot bl_b_bot vss 10.3f
cwwl_a wwl_a vss 20.0f
cwwl_a_n wwl_a_n vss 12.6f
cwwl_b wwl_b vss 20.0f
cwwl_b_n wwl_b_n vss 12.6f

* RD ROUTE
* rd leaves the drawn half column at its bottom edge and runs on met2 past the other 8 cells and
* the periphery to the macro edge, about the run and the extracted wiring of a half bitline
crd_a rd_a vss 11.2f
crd_b rd_b vss 11.2f
.ends
