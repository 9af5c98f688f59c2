.include ../cells/mrf_cell.spice
.include ../cells/mrf_pch.spice
.include ../cells/mrf_latch.spice
.subckt mrf_halfcol wwl_a wwl_a_n wwl_b wwl_b_n wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7
+ wd_a_n0 wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3
+ rwl_a4 rwl_a5 rwl_a6 rwl_a7 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1
+ wd_b_n2 wd_b_n3 wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5
+ rwl_b6 rwl_b7 bl_a_bot bl_b_bot pch_a_n pch_b_n rst_a rst_b rel rd_a rd_b vvdd vdd vss

* ROWS 0 TO 7
xc0 wwl_a wwl_a_n wd_a0 wd_a_n0 rwl_a0 bl_a_top wwl_b wwl_b_n wd_b0 wd_b_n0 rwl_b0 bl_b_top vdd vss mrf_cell
xc1 wwl_a wwl_a_n wd_a1 wd_a_n1 rwl_a1 bl_a_top wwl_b wwl_b_n wd_b1 wd_b_n1 rwl_b1 bl_b_top vdd vss mrf_cell
xc2 wwl_a wwl_a_n wd_a2 wd_a_n2 rwl_a2 bl_a_top wwl_b wwl_b_n wd_b2 wd_b_n2 rwl_b2 bl_b_top vdd vss mrf_cell
xc3 wwl_a wwl_a_n wd_a3 wd_a_n3 rwl_a3 bl_a_top wwl_b wwl_b_n wd_b3 wd_b_n3 rwl_b3 bl_b_top vdd vss mrf_cell
xc4 wwl_a wwl_a_n wd_a4 wd_a_n4 rwl_a4 bl_a_top wwl_b wwl_b_n wd_b4 wd_b_n4 rwl_b4 bl_b_top vdd vss mrf_cell
xc5 wwl_a wwl_a_n wd_a5 wd_a_n5 rwl_a5 bl_a_top wwl_b wwl_b_n wd_b5 wd_b_n5 rwl_b5 bl_b_top vdd vss mrf_cell
xc6 wwl_a wwl_a_n wd_a6 wd_a_n6 rwl_a6 bl_a_top wwl_b wwl_b_n wd_b6 wd_b_n6 rwl_b6 bl_b_top vdd vss mrf_cell
xc7 wwl_a wwl_a_n wd_a7 wd_a_n7 rwl_a7 bl_a_top wwl_b wwl_b_n wd_b7 wd_b_n7 rwl_b7 bl_b_top vdd vss mrf_cell

* PRECHARGE AND KEEPERS
xpch_a bl_a_top pch_a_n vvdd vss mrf_pch
xpch_b bl_b_top pch_b_n vvdd vss mrf_pch

* LATCHES
xlatch_a bl_a_top bl_a_bot rst_a rel rd_a vvdd vdd vss mrf_latch
xlatch_b bl_b_top bl_b_bot rst_b rel rd_b vvdd vdd vss mrf_latch
.ends
