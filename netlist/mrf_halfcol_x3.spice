.include mrf_halfcol.spice
.subckt mrf_halfcol_x3 wwl_a0 wwl_a1 wwl_a2 wwl_a_n0 wwl_a_n1 wwl_a_n2 wwl_b0 wwl_b1 wwl_b2 wwl_b_n0
+ wwl_b_n1 wwl_b_n2 wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a_n0 wd_a_n1 wd_a_n2 wd_a_n3
+ wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 wd_b0
+ wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3 wd_b_n4 wd_b_n5 wd_b_n6
+ wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 bl_a_bot0 bl_a_bot1 bl_a_bot2
+ bl_b_bot0 bl_b_bot1 bl_b_bot2 pch_a_n pch_b_n rst_a rst_b rel rd_a0 rd_a1 rd_a2 rd_b0 rd_b1 rd_b2
+ vvdd vdd vss

* COLUMNS 0 TO 2
xcol0 wwl_a0 wwl_a_n0 wwl_b0 wwl_b_n0 wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a_n0
+ wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5
+ rwl_a6 rwl_a7 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3
+ wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 bl_a_bot0
+ bl_b_bot0 pch_a_n pch_b_n rst_a rst_b rel rd_a0 rd_b0 vvdd vdd vss mrf_halfcol
xcol1 wwl_a1 wwl_a_n1 wwl_b1 wwl_b_n1 wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a_n0
+ wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5
+ rwl_a6 rwl_a7 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3
+ wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 bl_a_bot1
+ bl_b_bot1 pch_a_n pch_b_n rst_a rst_b rel rd_a1 rd_b1 vvdd vdd vss mrf_halfcol
xcol2 wwl_a2 wwl_a_n2 wwl_b2 wwl_b_n2 wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a_n0
+ wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5 wd_a_n6 wd_a_n7 rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5
+ rwl_a6 rwl_a7 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3
+ wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 bl_a_bot2
+ bl_b_bot2 pch_a_n pch_b_n rst_a rst_b rel rd_a2 rd_b2 vvdd vdd vss mrf_halfcol
.ends
