mrf column bitline droop, write dip and clear dip

* INCLUDES
.include netlist/mrf_halfcol.spice
.include netlist/mrf_col.spice
.include netlist/mrf_phase.spice

* PARAMETERS
.param tclk_ns=5.0
.param tstart_ns=0.5      $ first rising clk edge, phase 1
.param tlaunch_ns=0.2     $ pin change after its clock edge
.param tedge_ns=0.08
.param rsource=100
.param cload_rd=10f       $ pin load; mrf_col carries the route to the macro edge
.param cwire_wd=46.2f     $ the other 15 columns at 3.08 fF, from the extracted half column
.param cwire_wd_n=35.4f   $ at 2.36 fF
.param cwire_rwl=46.7f    $ at 3.11 fF
.param cwire_phase=42f    $ 210 um
.param cwire_pch=32.1f    $ the other 15 columns at 2.14 fF
.param cwire_rst=36.6f    $ the other 15 columns at 2.44 fF
.func tk(k) {(tstart_ns + (k-1)*tclk_ns)*1e-9}
.func ton(k) {tk(k) + (tlaunch_ns - tedge_ns/2)*1e-9}
.func toff(k) {tk(k) + (tlaunch_ns + tedge_ns/2)*1e-9}
.csparam tcycle1={tk(1)}
.csparam tcycle2={tk(2)}
.csparam tcycle3={tk(3)}
.csparam tfall1={tk(1)+tclk_ns*0.5e-9}
.csparam tfall2={tk(2)+tclk_ns*0.5e-9}
.csparam tfall3={tk(3)+tclk_ns*0.5e-9}
.csparam tstop={tk(3)+(tclk_ns*0.5+0.5)*1e-9}
.csparam von={0.9*vdd}
.csparam vsettled={0.1*vdd}
.csparam vhalf={0.5*vdd}
.csparam vpch={0.99*vdd}

* SOURCES

* supplies
* vvdd is a source here and not a share of mrf_hdr. The bench drives 16 whole rows from one
* column's share, which would carry sixteen times its real load and drop vvdd far below what
* the macro sees. The always-on node is not called vdd, because ngspice substitutes the
* parameter vdd for a node of that name on the column's long X line.
vsupply vpwr 0 {vdd}
vvdd vvdd 0 {vdd}
vground vss 0 0

* clock
* high for phase A, edges centred on each tk
vclk clk_source 0 pwl(0 0
+ {tk(1)-tedge_ns*0.5e-9} 0 {tk(1)+tedge_ns*0.5e-9} {vdd}
+ {tk(1)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(1)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(2)-tedge_ns*0.5e-9} 0 {tk(2)+tedge_ns*0.5e-9} {vdd}
+ {tk(2)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(2)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(3)-tedge_ns*0.5e-9} 0 {tk(3)+tedge_ns*0.5e-9} {vdd}
+ {tk(3)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(3)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ )
rclk clk_source clk_pin {rsource}

* pins
* Cycle 1 clears the column, which holds a 1 in row 5, while row 5 alone is read. Cycle 2 reads
* all 16 rows with no bit set. Cycle 3 writes a 1 into row 5 and reads row 2 alone. Every pin
* changes at 0.2 ns, the latest time that the pin table allows, because the falling select
* then settles closest to the wordlines and its kick has the least time to recover. At ff the
* write dip is 132 mV this way and 60 mV with the pins at the clock edge.
* The clear reads one row because a row that is read holds its foot node at 0 V, and its select,
* turned on by the negative kick of the Q-branch node, refills that node from the foot rather
* than from the bitline.
vwe we_source 0 pwl(0 0 {ton(1)} 0 {toff(1)} {vdd} {ton(2)} {vdd} {toff(2)} 0 {ton(3)} 0 {toff(3)} {vdd})
rwe we_source we_pin {rsource}
vwd5 wd5_source 0 pwl(0 0 {ton(3)} 0 {toff(3)} {vdd})
rwd5 wd5_source wd5_pin {rsource}
vre5 re5_source 0 pwl(0 0 {ton(1)} 0 {toff(1)} {vdd} {ton(3)} {vdd} {toff(3)} 0)
rre5 re5_source re5_pin {rsource}
vre2 re2_source 0 pwl(0 0 {ton(2)} 0 {toff(2)} {vdd})
rre2 re2_source re2_pin {rsource}
vre re_source 0 pwl(0 0 {ton(2)} 0 {toff(2)} {vdd} {ton(3)} {vdd} {toff(3)} 0)
rre re_source re_pin {rsource}
vidle idle_source 0 0
ridle idle_source idle_pin {rsource}

* sequencer outputs
vrun run_source 0 {vdd}
rrun run_source run_pin {rsource}
xrunbuf run_pin vss vss vpwr vpwr run sky130_fd_sc_hd__buf_2
vrel rel_source 0 {vdd}
rrel rel_source rel_pin {rsource}
xrelbuf rel_pin vss vss vpwr vpwr rel sky130_fd_sc_hd__buf_2
vclamp clamp_source 0 0
rclamp clamp_source clamp_pin {rsource}
xclampbuf clamp_pin vss vss vpwr vpwr clamp sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST

* row drivers, one per row of the column
.subckt droop_row wd_in re_pin ph_a clamp wd wd_n rwl vvdd vpwr vss
xwd wd_in wd wd_n vvdd vss mrf_wdrv
xrebuf re_pin vss vss vvdd vvdd re_in sky130_fd_sc_hd__buf_2
xrwl re_in ph_a clamp rwl vvdd vpwr vss mrf_wldrv
cwd wd vss {cwire_wd}
cwd_n wd_n vss {cwire_wd_n}
crwl rwl vss {cwire_rwl}
.ends

* column select
xwebuf we_pin vss vss vvdd vvdd we_in sky130_fd_sc_hd__buf_2
xwe we_in we_en wwl_a_n vvdd vss mrf_wdrv
xwwl we_en ph_a clamp wwl_a vvdd vpwr vss mrf_wldrv

* phase generator and the loads of the lines it drives
xphase clk_pin run rel clamp ph_a ph_b pch_a_n pch_b_n rst_a rst_b vvdd vpwr vss mrf_phase
cph_a ph_a vss {cwire_phase}
cph_b ph_b vss {cwire_phase}
cpch_a pch_a_n vss {cwire_pch}
cpch_b pch_b_n vss {cwire_pch}
crst_a rst_a vss {cwire_rst}
crst_b rst_b vss {cwire_rst}
* the ph inputs of the other 15 columns' wwl drivers and of port B's 32
xph_a_load vss ph_a clamp ph_a_idle vvdd vpwr vss mrf_wldrv m=15
xph_b_load vss ph_b clamp ph_b_idle vvdd vpwr vss mrf_wldrv m=32
* precharge gates and latch resets of the other 15 columns
xpch_a_load vvdd pch_a_n vvdd vss mrf_pch m=30
xpch_b_load vvdd pch_b_n vvdd vss mrf_pch m=30
xrst_a_load vvdd vvdd rst_a rel rst_a_idle vvdd vpwr vss mrf_latch m=15
xrst_b_load vvdd vvdd rst_b rel rst_b_idle vvdd vpwr vss mrf_latch m=15

* data pin buffers
* The idle rows share one buffer, whose output never moves, to save set-up time.
xwd5buf wd5_pin vss vss vvdd vvdd wd5_in sky130_fd_sc_hd__buf_2
xidlebuf idle_pin vss vss vvdd vvdd idle_in sky130_fd_sc_hd__buf_2

* rows
xrow0 idle_in re_pin ph_a clamp wd_a0 wd_a_n0 rwl_a0 vvdd vpwr vss droop_row
xrow1 idle_in re_pin ph_a clamp wd_a1 wd_a_n1 rwl_a1 vvdd vpwr vss droop_row
xrow2 idle_in re2_pin ph_a clamp wd_a2 wd_a_n2 rwl_a2 vvdd vpwr vss droop_row
xrow3 idle_in re_pin ph_a clamp wd_a3 wd_a_n3 rwl_a3 vvdd vpwr vss droop_row
xrow4 idle_in re_pin ph_a clamp wd_a4 wd_a_n4 rwl_a4 vvdd vpwr vss droop_row
xrow5 wd5_in re5_pin ph_a clamp wd_a5 wd_a_n5 rwl_a5 vvdd vpwr vss droop_row
xrow6 idle_in re_pin ph_a clamp wd_a6 wd_a_n6 rwl_a6 vvdd vpwr vss droop_row
xrow7 idle_in re_pin ph_a clamp wd_a7 wd_a_n7 rwl_a7 vvdd vpwr vss droop_row
xrow8 idle_in re_pin ph_a clamp wd_a8 wd_a_n8 rwl_a8 vvdd vpwr vss droop_row
xrow9 idle_in re_pin ph_a clamp wd_a9 wd_a_n9 rwl_a9 vvdd vpwr vss droop_row
xrow10 idle_in re_pin ph_a clamp wd_a10 wd_a_n10 rwl_a10 vvdd vpwr vss droop_row
xrow11 idle_in re_pin ph_a clamp wd_a11 wd_a_n11 rwl_a11 vvdd vpwr vss droop_row
xrow12 idle_in re_pin ph_a clamp wd_a12 wd_a_n12 rwl_a12 vvdd vpwr vss droop_row
xrow13 idle_in re_pin ph_a clamp wd_a13 wd_a_n13 rwl_a13 vvdd vpwr vss droop_row
xrow14 idle_in re_pin ph_a clamp wd_a14 wd_a_n14 rwl_a14 vvdd vpwr vss droop_row
xrow15 idle_in re_pin ph_a clamp wd_a15 wd_a_n15 rwl_a15 vvdd vpwr vss droop_row

* column under test, port B idle
xcol vvdd vpwr vss wwl_a wwl_a_n vss vvdd wd_a0 wd_a1 wd_a2 wd_a3 wd_a4 wd_a5 wd_a6 wd_a7 wd_a8
+ wd_a9 wd_a10 wd_a11 wd_a12 wd_a13 wd_a14 wd_a15 wd_a_n0 wd_a_n1 wd_a_n2 wd_a_n3 wd_a_n4
+ wd_a_n5 wd_a_n6 wd_a_n7 wd_a_n8 wd_a_n9 wd_a_n10 wd_a_n11 wd_a_n12 wd_a_n13 wd_a_n14 wd_a_n15
+ rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12
+ rwl_a13 rwl_a14 rwl_a15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vvdd
+ vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss pch_a_n pch_b_n rst_a rst_b rel rd_a rd_b mrf_col
crd_a rd_a vss {cload_rd}
crd_b rd_b vss {cload_rd}

* INITIAL STATE
* Row 5 holds the 1 that cycle 1 clears, every other cell holds 0. The stack nodes of the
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
.ic v(xrst_a_load.x)=0 v(xrst_a_load.hold)={vdd} v(xrst_b_load.x)=0 v(xrst_b_load.hold)={vdd}

* PROBES
.save v(xcol.xh.bl_a_top) v(xcol.bl_a_bot) v(vvdd) v(pch_a_n) v(wwl_a) v(wwl_a_n)
.save v(rwl_a0) v(rwl_a1) v(rwl_a2) v(rwl_a3) v(rwl_a4) v(rwl_a5) v(rwl_a6) v(rwl_a7) v(rwl_a8) v(rwl_a9) v(rwl_a10) v(rwl_a11) v(rwl_a12) v(rwl_a13) v(rwl_a14) v(rwl_a15)

* CONTROL
.control
tran 5p $&tstop

* window starts, the read wordlines of each cycle at 90 %
meas tran t_on1 when v(rwl_a5)=$&von rise=1 td=$&tcycle1
let t_on2 = $&tcycle3
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran t_rwl$row when v(rwl_a$row)=$&von rise=1 td=$&tcycle2
  if t_rwl$row < t_on2
    let t_on2 = t_rwl$row
  end
end
meas tran t_on3 when v(rwl_a2)=$&von rise=1 td=$&tcycle3

* window ends, as precharge starts to return after the falling clock edge
* The window closes with pch_a_n 1 % below vdd. Its falling edge couples about 30 mV down
* into both half bitlines at ff before the precharge pfets conduct, which a later end would
* count as droop.
meas tran tend1 when v(pch_a_n)=$&vpch fall=1 td=$&tfall1
meas tran tend2 when v(pch_a_n)=$&vpch fall=1 td=$&tfall2
meas tran tend3 when v(pch_a_n)=$&vpch fall=1 td=$&tfall3

* clear, cycle 1
meas tran ref1 find v(vvdd) at=$&t_on1
meas tran top_min1 min v(xcol.xh.bl_a_top) from=$&t_on1 to=$&tend1
meas tran bot_min1 min v(xcol.bl_a_bot) from=$&t_on1 to=$&tend1

* all rows read, cycle 2
meas tran ref2 find v(vvdd) at=$&t_on2
meas tran top_min2 min v(xcol.xh.bl_a_top) from=$&t_on2 to=$&tend2
meas tran bot_min2 min v(xcol.bl_a_bot) from=$&t_on2 to=$&tend2
meas tran top_max2 max v(xcol.xh.bl_a_top) from=$&t_on2 to=$&tend2
meas tran bot_max2 max v(xcol.bl_a_bot) from=$&t_on2 to=$&tend2

* write into a row not read, cycle 3
meas tran ref3 find v(vvdd) at=$&t_on3
meas tran top_min3 min v(xcol.xh.bl_a_top) from=$&t_on3 to=$&tend3
meas tran bot_min3 min v(xcol.bl_a_bot) from=$&t_on3 to=$&tend3

* select settled to the write wordline at 50 %, cycle 3
meas tran t_select3 when v(wwl_a_n)=$&vsettled fall=1 td=$&tcycle3
meas tran t_wwl3 when v(wwl_a)=$&vhalf rise=1 td=$&tcycle3

* Each fall is that of the lower of the two half bitlines below vvdd, negative where both stay
* above it.
let dip_clear_mv = 1000 * (ref1 - min(top_min1, bot_min1))
let droop_mv = 1000 * (ref2 - min(top_min2, bot_min2))
let overshoot_mv = 1000 * (max(top_max2, bot_max2) - ref2)
let dip_write_mv = 1000 * (ref3 - min(top_min3, bot_min3))
let select_lead_ps = 1e12 * (t_wwl3 - t_select3)
print droop_mv
print overshoot_mv
print dip_write_mv
print dip_clear_mv
print select_lead_ps
.endc
.end
