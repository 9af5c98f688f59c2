mrf column bitline droop, write dip and clear dip

* INCLUDES
.include netlist/mrf_halfcol.spice
.include netlist/mrf_col.spice

* OPTIONS
.option method=gear

* PARAMETERS
* Port A evaluates in phases 1, 3 and 5, each tph long, and precharges in the short phases
* before them. tpre restores the bitlines as fully as a 2.5 ns phase would, in less CPU time.
.param tph=2.5n tpre=1.0n edge=80p rsrc=1k
.param tdata=0.2n trst=0.1n wrst=0.3n tph_a=0.5n
.param t1={tpre} t3={2*tpre+tph} t5={3*tpre+2*tph}
.param e1={t1+tph} e3={t3+tph} e5={t5+tph}
.csparam t1={t1}
.csparam t3={t3}
.csparam t5={t5}
.csparam e1={e1}
.csparam e3={e3}
.csparam e5={e5}
.csparam von={0.9*vdd}

* SOURCES
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vhigh high 0 {vdd}
vrel rel 0 {vdd}

* Phase 1 clears the column, which holds a 1 in row 5, while row 5 alone is read. Phase 3 reads
* all 16 rows with no bit set. Phase 5 writes a 1 into row 5 and reads row 2 alone. Every pin
* changes tdata into its phase, the latest time that the pin table allows, so the falling select
* lands closest to the end of precharge.
* The clear reads one row because a row that is read holds its foot node at 0 V, and its select,
* turned on by the negative kick of the Q-branch node, refills that node from the foot rather
* than from the bitline. With all rows read the upper half bitline falls about 4 mV less at ff.
vph_a ph_a_src 0 pwl 0 0 {t1+tph_a} 0 {t1+tph_a+edge} {vdd} {e1} {vdd} {e1+edge} 0
+ {t3+tph_a} 0 {t3+tph_a+edge} {vdd} {e3} {vdd} {e3+edge} 0
+ {t5+tph_a} 0 {t5+tph_a+edge} {vdd} {e5} {vdd} {e5+edge} 0
rph_a ph_a_src ph_a {rsrc}
vre_rest re_rest_src 0 pwl 0 0 {t3+tdata} 0 {t3+tdata+edge} {vdd} {e3+tdata} {vdd} {e3+tdata+edge} 0
vre_2 re_2_src 0 pwl 0 0 {t3+tdata} 0 {t3+tdata+edge} {vdd} {e5+tdata} {vdd} {e5+tdata+edge} 0
vre_5 re_5_src 0 pwl 0 0 {t1+tdata} 0 {t1+tdata+edge} {vdd} {e3+tdata} {vdd} {e3+tdata+edge} 0
vwe_a we_a_src 0 pwl 0 0 {t1+tdata} 0 {t1+tdata+edge} {vdd} {e1+tdata} {vdd} {e1+tdata+edge} 0
+ {t5+tdata} 0 {t5+tdata+edge} {vdd} {e5+tdata} {vdd} {e5+tdata+edge} 0
vwd_5 wd_5_src 0 pwl 0 0 {t5+tdata} 0 {t5+tdata+edge} {vdd} {e5+tdata} {vdd} {e5+tdata+edge} 0
rwe_a we_a_src we_a {rsrc}

* The precharge and latch reset lines come from the phase generator, stood in for here by PWL
* sources with 80 ps edges behind 1 kOhm. Precharge ends as ph_a rises, after the selects settle.
vpch_a pch_a_src 0 pwl 0 0 {t1+tph_a} 0 {t1+tph_a+edge} {vdd} {e1} {vdd} {e1+edge} 0
+ {t3+tph_a} 0 {t3+tph_a+edge} {vdd} {e3} {vdd} {e3+edge} 0
+ {t5+tph_a} 0 {t5+tph_a+edge} {vdd} {e5} {vdd} {e5+edge} 0
rpch_a pch_a_src pch_a_n {rsrc}
vrst_a rst_a_src 0 pwl 0 0 {t1+trst} 0 {t1+trst+edge} {vdd} {t1+trst+wrst} {vdd} {t1+trst+wrst+edge} 0
+ {t3+trst} 0 {t3+trst+edge} {vdd} {t3+trst+wrst} {vdd} {t3+trst+wrst+edge} 0
+ {t5+trst} 0 {t5+trst+edge} {vdd} {t5+trst+wrst} {vdd} {t5+trst+wrst+edge} 0
rrst_a rst_a_src rst_a {rsrc}

* Port B stays idle and precharged.
rpch_b low pch_b_n {rsrc}
rrst_b low rst_b {rsrc}
rwwl_b low wwl_b {rsrc}
rwwl_b_n high wwl_b_n {rsrc}
rrwl_b0 low rwl_b0 {rsrc}
rrwl_b1 low rwl_b1 {rsrc}
rrwl_b2 low rwl_b2 {rsrc}
rrwl_b3 low rwl_b3 {rsrc}
rrwl_b4 low rwl_b4 {rsrc}
rrwl_b5 low rwl_b5 {rsrc}
rrwl_b6 low rwl_b6 {rsrc}
rrwl_b7 low rwl_b7 {rsrc}
rrwl_b8 low rwl_b8 {rsrc}
rrwl_b9 low rwl_b9 {rsrc}
rrwl_b10 low rwl_b10 {rsrc}
rrwl_b11 low rwl_b11 {rsrc}
rrwl_b12 low rwl_b12 {rsrc}
rrwl_b13 low rwl_b13 {rsrc}
rrwl_b14 low rwl_b14 {rsrc}
rrwl_b15 low rwl_b15 {rsrc}
rwd_b0 low wd_b0 {rsrc}
rwd_b_n0 high wd_b_n0 {rsrc}
rwd_b1 low wd_b1 {rsrc}
rwd_b_n1 high wd_b_n1 {rsrc}
rwd_b2 low wd_b2 {rsrc}
rwd_b_n2 high wd_b_n2 {rsrc}
rwd_b3 low wd_b3 {rsrc}
rwd_b_n3 high wd_b_n3 {rsrc}
rwd_b4 low wd_b4 {rsrc}
rwd_b_n4 high wd_b_n4 {rsrc}
rwd_b5 low wd_b5 {rsrc}
rwd_b_n5 high wd_b_n5 {rsrc}
rwd_b6 low wd_b6 {rsrc}
rwd_b_n6 high wd_b_n6 {rsrc}
rwd_b7 low wd_b7 {rsrc}
rwd_b_n7 high wd_b_n7 {rsrc}
rwd_b8 low wd_b8 {rsrc}
rwd_b_n8 high wd_b_n8 {rsrc}
rwd_b9 low wd_b9 {rsrc}
rwd_b_n9 high wd_b_n9 {rsrc}
rwd_b10 low wd_b10 {rsrc}
rwd_b_n10 high wd_b_n10 {rsrc}
rwd_b11 low wd_b11 {rsrc}
rwd_b_n11 high wd_b_n11 {rsrc}
rwd_b12 low wd_b12 {rsrc}
rwd_b_n12 high wd_b_n12 {rsrc}
rwd_b13 low wd_b13 {rsrc}
rwd_b_n13 high wd_b_n13 {rsrc}
rwd_b14 low wd_b14 {rsrc}
rwd_b_n14 high wd_b_n14 {rsrc}
rwd_b15 low wd_b15 {rsrc}
rwd_b_n15 high wd_b_n15 {rsrc}

* wordline and data drivers
xwwl_a we_a ph_a low wwl_a vvdd vdd vss mrf_wldrv
xsel_a we_a we_a_buf wwl_a_n vvdd vss mrf_wdrv
rre_0 re_rest_src re_0 {rsrc}
xrwl_a0 re_0 ph_a low rwl_a0 vvdd vdd vss mrf_wldrv
rre_1 re_rest_src re_1 {rsrc}
xrwl_a1 re_1 ph_a low rwl_a1 vvdd vdd vss mrf_wldrv
rre_2 re_2_src re_2 {rsrc}
xrwl_a2 re_2 ph_a low rwl_a2 vvdd vdd vss mrf_wldrv
rre_3 re_rest_src re_3 {rsrc}
xrwl_a3 re_3 ph_a low rwl_a3 vvdd vdd vss mrf_wldrv
rre_4 re_rest_src re_4 {rsrc}
xrwl_a4 re_4 ph_a low rwl_a4 vvdd vdd vss mrf_wldrv
rre_5 re_5_src re_5 {rsrc}
xrwl_a5 re_5 ph_a low rwl_a5 vvdd vdd vss mrf_wldrv
rre_6 re_rest_src re_6 {rsrc}
xrwl_a6 re_6 ph_a low rwl_a6 vvdd vdd vss mrf_wldrv
rre_7 re_rest_src re_7 {rsrc}
xrwl_a7 re_7 ph_a low rwl_a7 vvdd vdd vss mrf_wldrv
rre_8 re_rest_src re_8 {rsrc}
xrwl_a8 re_8 ph_a low rwl_a8 vvdd vdd vss mrf_wldrv
rre_9 re_rest_src re_9 {rsrc}
xrwl_a9 re_9 ph_a low rwl_a9 vvdd vdd vss mrf_wldrv
rre_10 re_rest_src re_10 {rsrc}
xrwl_a10 re_10 ph_a low rwl_a10 vvdd vdd vss mrf_wldrv
rre_11 re_rest_src re_11 {rsrc}
xrwl_a11 re_11 ph_a low rwl_a11 vvdd vdd vss mrf_wldrv
rre_12 re_rest_src re_12 {rsrc}
xrwl_a12 re_12 ph_a low rwl_a12 vvdd vdd vss mrf_wldrv
rre_13 re_rest_src re_13 {rsrc}
xrwl_a13 re_13 ph_a low rwl_a13 vvdd vdd vss mrf_wldrv
rre_14 re_rest_src re_14 {rsrc}
xrwl_a14 re_14 ph_a low rwl_a14 vvdd vdd vss mrf_wldrv
rre_15 re_rest_src re_15 {rsrc}
xrwl_a15 re_15 ph_a low rwl_a15 vvdd vdd vss mrf_wldrv
rwd_0 low wd_0 {rsrc}
xwd_a0 wd_0 wd_a0 wd_a_n0 vvdd vss mrf_wdrv
rwd_1 low wd_1 {rsrc}
xwd_a1 wd_1 wd_a1 wd_a_n1 vvdd vss mrf_wdrv
rwd_2 low wd_2 {rsrc}
xwd_a2 wd_2 wd_a2 wd_a_n2 vvdd vss mrf_wdrv
rwd_3 low wd_3 {rsrc}
xwd_a3 wd_3 wd_a3 wd_a_n3 vvdd vss mrf_wdrv
rwd_4 low wd_4 {rsrc}
xwd_a4 wd_4 wd_a4 wd_a_n4 vvdd vss mrf_wdrv
rwd_5 wd_5_src wd_5 {rsrc}
xwd_a5 wd_5 wd_a5 wd_a_n5 vvdd vss mrf_wdrv
rwd_6 low wd_6 {rsrc}
xwd_a6 wd_6 wd_a6 wd_a_n6 vvdd vss mrf_wdrv
rwd_7 low wd_7 {rsrc}
xwd_a7 wd_7 wd_a7 wd_a_n7 vvdd vss mrf_wdrv
rwd_8 low wd_8 {rsrc}
xwd_a8 wd_8 wd_a8 wd_a_n8 vvdd vss mrf_wdrv
rwd_9 low wd_9 {rsrc}
xwd_a9 wd_9 wd_a9 wd_a_n9 vvdd vss mrf_wdrv
rwd_10 low wd_10 {rsrc}
xwd_a10 wd_10 wd_a10 wd_a_n10 vvdd vss mrf_wdrv
rwd_11 low wd_11 {rsrc}
xwd_a11 wd_11 wd_a11 wd_a_n11 vvdd vss mrf_wdrv
rwd_12 low wd_12 {rsrc}
xwd_a12 wd_12 wd_a12 wd_a_n12 vvdd vss mrf_wdrv
rwd_13 low wd_13 {rsrc}
xwd_a13 wd_13 wd_a13 wd_a_n13 vvdd vss mrf_wdrv
rwd_14 low wd_14 {rsrc}
xwd_a14 wd_14 wd_a14 wd_a_n14 vvdd vss mrf_wdrv
rwd_15 low wd_15 {rsrc}
xwd_a15 wd_15 wd_a15 wd_a_n15 vvdd vss mrf_wdrv

* DEVICE UNDER TEST
xcol vvdd vdd vss wwl_a wwl_a_n wwl_b wwl_b_n wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a8
+ wd_a9 wd_a10 wd_a11 wd_a12 wd_a13 wd_a14 wd_a15 wd_a_n0 wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4 wd_a_n5
+ wd_a_n6 wd_a_n7 wd_a_n8 wd_a_n9 wd_a_n10 wd_a_n11 wd_a_n12 wd_a_n13 wd_a_n14 wd_a_n15 rwl_a0
+ rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13
+ rwl_a14 rwl_a15 wd_b0 wd_b1 wd_b2 wd_b3 wd_b4 wd_b5 wd_b6 wd_b7 wd_b8 wd_b9 wd_b10 wd_b11 wd_b12
+ wd_b13 wd_b14 wd_b15 wd_b_n0 wd_b_n1 wd_b_n2 wd_b_n3 wd_b_n4 wd_b_n5 wd_b_n6 wd_b_n7 wd_b_n8
+ wd_b_n9 wd_b_n10 wd_b_n11 wd_b_n12 wd_b_n13 wd_b_n14 wd_b_n15 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4
+ rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15 pch_a_n pch_b_n
+ rst_a rst_b rel rd_a rd_b mrf_col
crd_a rd_a 0 14f
crd_b rd_b 0 14f

* INITIAL STATE
* Row 5 holds the 1 that phase 1 clears, every other cell holds 0. The stack nodes of the
* other rows start at 0 V, as a read of all rows leaves them, which is the worst start for the
* negative kick of the falling select. Row 5's own nodes are left to the operating point,
* where its data device ties them to the precharged bitline.
.ic v(xcol.xh.xc0_q)=0 v(xcol.xh.xc0_qb)={vdd} v(xcol.xh.xc0_nqa)=0 v(xcol.xh.xc0_nfa)=0
.ic v(xcol.xh.xc1_q)=0 v(xcol.xh.xc1_qb)={vdd} v(xcol.xh.xc1_nqa)=0 v(xcol.xh.xc1_nfa)=0
.ic v(xcol.xh.xc2_q)=0 v(xcol.xh.xc2_qb)={vdd} v(xcol.xh.xc2_nqa)=0 v(xcol.xh.xc2_nfa)=0
.ic v(xcol.xh.xc3_q)=0 v(xcol.xh.xc3_qb)={vdd} v(xcol.xh.xc3_nqa)=0 v(xcol.xh.xc3_nfa)=0
.ic v(xcol.xh.xc4_q)=0 v(xcol.xh.xc4_qb)={vdd} v(xcol.xh.xc4_nqa)=0 v(xcol.xh.xc4_nfa)=0
.ic v(xcol.xh.xc5_q)={vdd} v(xcol.xh.xc5_qb)=0
.ic v(xcol.xh.xc6_q)=0 v(xcol.xh.xc6_qb)={vdd} v(xcol.xh.xc6_nqa)=0 v(xcol.xh.xc6_nfa)=0
.ic v(xcol.xh.xc7_q)=0 v(xcol.xh.xc7_qb)={vdd} v(xcol.xh.xc7_nqa)=0 v(xcol.xh.xc7_nfa)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc8.nqa)=0 v(xcol.xc8.nfa)=0
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc9.nqa)=0 v(xcol.xc9.nfa)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc10.nqa)=0 v(xcol.xc10.nfa)=0
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd} v(xcol.xc11.nqa)=0 v(xcol.xc11.nfa)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc12.nqa)=0 v(xcol.xc12.nfa)=0
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc13.nqa)=0 v(xcol.xc13.nfa)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc14.nqa)=0 v(xcol.xc14.nfa)=0
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd} v(xcol.xc15.nqa)=0 v(xcol.xc15.nfa)=0
.ic v(xcol.xh.xlatch_a_x)=0 v(xcol.xh.xlatch_a_hold)={vdd} v(xcol.xh.xlatch_b_x)=0 v(xcol.xh.xlatch_b_hold)={vdd}

* PROBES
.save v(xcol.xh.bl_a_top) v(xcol.bl_a_bot) v(vvdd)
.save v(rwl_a0) v(rwl_a1) v(rwl_a2) v(rwl_a3) v(rwl_a4) v(rwl_a5) v(rwl_a6) v(rwl_a7) v(rwl_a8) v(rwl_a9) v(rwl_a10) v(rwl_a11) v(rwl_a12) v(rwl_a13) v(rwl_a14) v(rwl_a15)

* CONTROL
.control
tran 5p $&e5

* window starts, the read wordlines of each phase at 90 %
meas tran t_on1 when v(rwl_a5)=$&von rise=1 td=$&t1
let t_on3 = $&e3
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran t_rwl$row when v(rwl_a$row)=$&von rise=1 td=$&t3
  if t_rwl$row < t_on3
    let t_on3 = t_rwl$row
  end
end
meas tran t_on5 when v(rwl_a2)=$&von rise=1 td=$&t5

* clear, phase 1
meas tran ref1 find v(vvdd) at=$&t_on1
meas tran top_min1 min v(xcol.xh.bl_a_top) from=$&t_on1 to=$&e1
meas tran bot_min1 min v(xcol.bl_a_bot) from=$&t_on1 to=$&e1

* all rows read, phase 3
meas tran ref3 find v(vvdd) at=$&t_on3
meas tran top_min3 min v(xcol.xh.bl_a_top) from=$&t_on3 to=$&e3
meas tran bot_min3 min v(xcol.bl_a_bot) from=$&t_on3 to=$&e3
meas tran top_max3 max v(xcol.xh.bl_a_top) from=$&t_on3 to=$&e3
meas tran bot_max3 max v(xcol.bl_a_bot) from=$&t_on3 to=$&e3

* write into a row not read, phase 5
meas tran ref5 find v(vvdd) at=$&t_on5
meas tran top_min5 min v(xcol.xh.bl_a_top) from=$&t_on5 to=$&e5
meas tran bot_min5 min v(xcol.bl_a_bot) from=$&t_on5 to=$&e5

* Each fall is that of the lower of the two half bitlines below vvdd, negative where both stay
* above it.
let dip_clear_mv = 1000 * (ref1 - min(top_min1, bot_min1))
let droop_mv = 1000 * (ref3 - min(top_min3, bot_min3))
let overshoot_mv = 1000 * (max(top_max3, bot_max3) - ref3)
let dip_write_mv = 1000 * (ref5 - min(top_min5, bot_min5))
print droop_mv
print overshoot_mv
print dip_write_mv
print dip_clear_mv
.endc
.end
