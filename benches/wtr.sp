* Same-phase write to read through the bypass, then stored reads, on one column with schematic drivers

* INCLUDES
.include cells/mrf_wdrv.spice
.include cells/mrf_wldrv.spice
.include cells/mrf_hdr.spice
.include netlist/mrf_halfcol.spice
.include netlist/mrf_col.spice
.include netlist/mrf_phase.spice

* PARAMETERS
.param tclk_ns=5.0
.param tstart_ns=2.5      $ first rising clk edge
.param tlaunch_ns=0.2     $ latest pin change after its clock edge, every cycle but 1
.param tearly_ns=0.0      $ earliest pin change, cycle 1
.param tedge_ns=0.08
.param rsource=100
.param cload_rd=10f       $ pin load; mrf_col carries the route to the macro edge
.param cwire_wd=46.2f     $ the other 15 columns at 3.08 fF, from the extracted half column
.param cwire_wd_n=35.4f   $ at 2.36 fF
.param cwire_rwl=46.7f    $ at 3.11 fF
.param cwwl_column=40f    $ a column's wwl, two halves at 20.0 fF
.param cwwl_n_column=25.2f $ a column's wwl_n, two halves at 12.6 fF
.param cwire_phase=42f    $ 210 um
.param cwire_pch=32.1f    $ the other 15 columns at 2.14 fF
.param cwire_rst=36.6f    $ the other 15 columns at 2.44 fF
.param hdr_share=0.0625   $ one column of 16
.func tk(k) {(tstart_ns + k*tclk_ns)*1e-9}
.func ton(k) {tk(k) + (tlaunch_ns - tedge_ns/2)*1e-9}
.func toff(k) {tk(k) + (tlaunch_ns + tedge_ns/2)*1e-9}
.func tone(k) {tk(k) + (tearly_ns - tedge_ns/2)*1e-9}
.func toffe(k) {tk(k) + (tearly_ns + tedge_ns/2)*1e-9}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam tcycle1={tk(1)}
.csparam tend1={tk(1)+tclk_ns*0.5e-9}
.csparam tcycle2={tk(2)}
.csparam tend2={tk(2)+tclk_ns*0.5e-9}
.csparam tcycle3={tk(3)}
.csparam tend3={tk(3)+tclk_ns*0.5e-9}
.csparam tcycle4={tk(4)}
.csparam tend4={tk(4)+tclk_ns*0.5e-9}
.csparam tcycle5={tk(5)}
.csparam tend5={tk(5)+tclk_ns*0.5e-9}
.csparam tcycle6={tk(6)}
.csparam tend6={tk(6)+tclk_ns*0.5e-9}
* The measures open a quarter cycle before their clock edge, so a pin that changes with the
* edge is seen.
.csparam topen1={tk(1)-tclk_ns*0.25e-9}
.csparam topen6={tk(6)-tclk_ns*0.25e-9}
.csparam tstop={tk(6)+(tclk_ns*0.5+0.1)*1e-9}

* SOURCES

* supplies
* The always-on node is not called vdd, because ngspice substitutes the parameter vdd for a
* node of that name on an X line of more than about 100 nodes (the column's).
vsupply vpwr 0 {vdd}

* clock
* edges centred on each tk, high for phase A
vclk clk_source 0 pwl(0 0
+ {tk(0)-tedge_ns*0.5e-9} 0 {tk(0)+tedge_ns*0.5e-9} {vdd}
+ {tk(0)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(0)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(1)-tedge_ns*0.5e-9} 0 {tk(1)+tedge_ns*0.5e-9} {vdd}
+ {tk(1)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(1)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(2)-tedge_ns*0.5e-9} 0 {tk(2)+tedge_ns*0.5e-9} {vdd}
+ {tk(2)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(2)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(3)-tedge_ns*0.5e-9} 0 {tk(3)+tedge_ns*0.5e-9} {vdd}
+ {tk(3)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(3)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(4)-tedge_ns*0.5e-9} 0 {tk(4)+tedge_ns*0.5e-9} {vdd}
+ {tk(4)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(4)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(5)-tedge_ns*0.5e-9} 0 {tk(5)+tedge_ns*0.5e-9} {vdd}
+ {tk(5)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(5)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ {tk(6)-tedge_ns*0.5e-9} 0 {tk(6)+tedge_ns*0.5e-9} {vdd}
+ {tk(6)+(tclk_ns-tedge_ns)*0.5e-9} {vdd} {tk(6)+(tclk_ns+tedge_ns)*0.5e-9} 0
+ )
rclk clk_source clk_pin {rsource}

* pins
* Row 3 lies on the drawn half column's own bitline (bl_top of the latch), row 11 on the other
* half's (bl_bot). Cycle 0 clears the column. Cycle 1 writes a 1 into rows 3 and 11 while
* reading row 3, with its pins changing at the clock edge, the earliest time that they may,
* because rd is timed by the clock and the figure from the data is then longest. Cycle 2 reads
* row 3's stored 1, cycle 3 row 11's, cycle 4 clears both while reading row 3, and cycle 5 reads
* the stored 0 of both rows at once. Cycle 6 writes a 1 into row 3 again while reading it, with
* the pins at their latest, which leaves the least time for the data to settle.
vwe we_source 0 pwl(0 0 {ton(0)} 0 {toff(0)} {vdd} {ton(2)} {vdd} {toff(2)} 0 {ton(4)} 0 {toff(4)} {vdd}
+ {ton(5)} {vdd} {toff(5)} 0 {ton(6)} 0 {toff(6)} {vdd})
rwe we_source we_pin {rsource}
vwd wd_source 0 pwl(0 0 {tone(1)} 0 {toffe(1)} {vdd} {ton(2)} {vdd} {toff(2)} 0 {ton(6)} 0 {toff(6)} {vdd})
rwd wd_source wd_pin {rsource}
vwd11 wd11_source 0 pwl(0 0 {tone(1)} 0 {toffe(1)} {vdd} {ton(2)} {vdd} {toff(2)} 0)
rwd11 wd11_source wd11_pin {rsource}
vre re_source 0 pwl(0 0 {tone(1)} 0 {toffe(1)} {vdd} {ton(3)} {vdd} {toff(3)} 0 {ton(4)} 0 {toff(4)} {vdd})
rre re_source re_pin {rsource}
vre11 re11_source 0 pwl(0 0 {ton(3)} 0 {toff(3)} {vdd} {ton(4)} {vdd} {toff(4)} 0 {ton(5)} 0 {toff(5)} {vdd}
+ {ton(6)} {vdd} {toff(6)} 0)
rre11 re11_source re11_pin {rsource}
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
ven_n en_n_source 0 0
ren_n en_n_source en_n_pin {rsource}
xen_nbuf en_n_pin vss vss vpwr vpwr en_n sky130_fd_sc_hd__buf_2
vdis dis_source 0 0
rdis dis_source dis_pin {rsource}
xdisbuf dis_pin vss vss vpwr vpwr dis sky130_fd_sc_hd__buf_2
vground vss 0 0

* DEVICE UNDER TEST

* header share
* vvdd comes from a sixteenth of mrf_hdr, every segment on and the discharge off, so that the
* header's drop under one column's load is part of the delay. ngspice passes m only to nested
* instances that carry an m of their own, which the hdr_share bench checks for the decoupling.
xhdr en_n en_n en_n en_n dis vpwr vvdd vss mrf_hdr m={hdr_share}

* row drivers, one per row of the column
.subckt wtr_row wd_pin re_pin ph_a clamp wd wd_n rwl vvdd vpwr vss
xwdbuf wd_pin vss vss vvdd vvdd wd_in sky130_fd_sc_hd__buf_2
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
* the ph inputs of the other columns' wwl drivers (14 idle, one below) and of port B's 32
xph_a_load vss ph_a clamp ph_a_idle vvdd vpwr vss mrf_wldrv m=14
xph_b_load vss ph_b clamp ph_b_idle vvdd vpwr vss mrf_wldrv m=32
* precharge gates and latch resets of the other 15 columns
xpch_a_load vvdd pch_a_n vvdd vss mrf_pch m=30
xpch_b_load vvdd pch_b_n vvdd vss mrf_pch m=30
xrst_a_load vvdd vvdd rst_a rel rst_a_idle vvdd vpwr vss mrf_latch m=15
xrst_b_load vvdd vvdd rst_b rel rst_b_idle vvdd vpwr vss mrf_latch m=15

* rows
xrow0 idle_pin idle_pin ph_a clamp wd_a0 wd_a_n0 rwl_a0 vvdd vpwr vss wtr_row
xrow1 idle_pin idle_pin ph_a clamp wd_a1 wd_a_n1 rwl_a1 vvdd vpwr vss wtr_row
xrow2 idle_pin idle_pin ph_a clamp wd_a2 wd_a_n2 rwl_a2 vvdd vpwr vss wtr_row
xrow3 wd_pin re_pin ph_a clamp wd_a3 wd_a_n3 rwl_a3 vvdd vpwr vss wtr_row
xrow4 idle_pin idle_pin ph_a clamp wd_a4 wd_a_n4 rwl_a4 vvdd vpwr vss wtr_row
xrow5 idle_pin idle_pin ph_a clamp wd_a5 wd_a_n5 rwl_a5 vvdd vpwr vss wtr_row
xrow6 idle_pin idle_pin ph_a clamp wd_a6 wd_a_n6 rwl_a6 vvdd vpwr vss wtr_row
xrow7 idle_pin idle_pin ph_a clamp wd_a7 wd_a_n7 rwl_a7 vvdd vpwr vss wtr_row
xrow8 idle_pin idle_pin ph_a clamp wd_a8 wd_a_n8 rwl_a8 vvdd vpwr vss wtr_row
xrow9 idle_pin idle_pin ph_a clamp wd_a9 wd_a_n9 rwl_a9 vvdd vpwr vss wtr_row
xrow10 idle_pin idle_pin ph_a clamp wd_a10 wd_a_n10 rwl_a10 vvdd vpwr vss wtr_row
xrow11 wd11_pin re11_pin ph_a clamp wd_a11 wd_a_n11 rwl_a11 vvdd vpwr vss wtr_row
xrow12 idle_pin idle_pin ph_a clamp wd_a12 wd_a_n12 rwl_a12 vvdd vpwr vss wtr_row
xrow13 idle_pin idle_pin ph_a clamp wd_a13 wd_a_n13 rwl_a13 vvdd vpwr vss wtr_row
xrow14 idle_pin idle_pin ph_a clamp wd_a14 wd_a_n14 rwl_a14 vvdd vpwr vss wtr_row
xrow15 idle_pin idle_pin ph_a clamp wd_a15 wd_a_n15 rwl_a15 vvdd vpwr vss wtr_row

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

* the rest of the written row, one cell in each of the other 15 columns, written in the same phase
xwebuf_other we_pin vss vss vvdd vvdd we_other_in sky130_fd_sc_hd__buf_2
xwe_other we_other_in we_other_en wwl_other_n vvdd vss mrf_wdrv
xwwl_other we_other_en ph_a clamp wwl_other vvdd vpwr vss mrf_wldrv
* one driver stands for 15, each of which drives 16 cells and 64 um, so its line carries one column's wire
cwwl_other wwl_other vss {cwwl_column}
cwwl_other_n wwl_other_n vss {cwwl_n_column}
xrowcell1 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell2 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell3 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell4 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell5 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell6 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell7 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell8 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell9 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell10 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell11 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell12 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell13 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell14 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xrowcell15 wwl_other wwl_other_n wd_a3 wd_a_n3 rwl_a3 vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell

* initial state
* The cells of the other half, the latches of the other columns and the other half bitlines
* start from rest. The drawn half column gets no .ic: under a planted schematic fault it no
* longer matches its schematic, its inner nets lose their names, and an .ic on a missing net
* stops ngspice. Cycle 0 clears its cells, and each phase resets its latches.
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd} v(xrowcell1.q)=0 v(xrowcell1.qb)={vdd} v(xrowcell2.q)=0 v(xrowcell2.qb)={vdd}
.ic v(xrowcell3.q)=0 v(xrowcell3.qb)={vdd} v(xrowcell4.q)=0 v(xrowcell4.qb)={vdd} v(xrowcell5.q)=0 v(xrowcell5.qb)={vdd}
.ic v(xrowcell6.q)=0 v(xrowcell6.qb)={vdd} v(xrowcell7.q)=0 v(xrowcell7.qb)={vdd} v(xrowcell8.q)=0 v(xrowcell8.qb)={vdd}
.ic v(xrowcell9.q)=0 v(xrowcell9.qb)={vdd} v(xrowcell10.q)=0 v(xrowcell10.qb)={vdd} v(xrowcell11.q)=0 v(xrowcell11.qb)={vdd}
.ic v(xrowcell12.q)=0 v(xrowcell12.qb)={vdd} v(xrowcell13.q)=0 v(xrowcell13.qb)={vdd} v(xrowcell14.q)=0 v(xrowcell14.qb)={vdd}
.ic v(xrowcell15.q)=0 v(xrowcell15.qb)={vdd}
.ic v(xrst_a_load.x)=0 v(xrst_a_load.hold)={vdd} v(xrst_b_load.x)=0 v(xrst_b_load.hold)={vdd}
.ic v(xcol.bl_a_bot)={vdd} v(xcol.bl_b_bot)={vdd}

* PROBES
.save v(wd_pin) v(rd_a) v(rwl_a3) v(rwl_a11) v(wwl_a) v(wwl_a_n) v(wd_a3) v(wd_a_n3) v(we_en)
.save v(xrow3.re_in) v(xrow11.re_in)

* header drop
.save v(vvdd)

* waveform for the datasheet
.save v(clk_pin) v(ph_a) v(xcol.xh.bl_a_top) v(xcol.bl_a_bot)

* CONTROL
.control
* A 10 ps step cap moves delay_ns by 4 ps against a 2 ps cap and takes half the time of 5 ps.
tran 5p $&tstop 0 10p
set filetype=binary
write wtr.raw
* write to read, cycle 1 from the earliest data and cycle 6 from the latest
meas tran t_write_read trig v(wd_pin) val=$&vhalf rise=1 td=$&topen1 targ v(rd_a) val=$&vhalf rise=1 td=$&topen1
meas tran t_clk_rd trig v(clk_pin) val=$&vhalf rise=1 td=$&topen1 targ v(rd_a) val=$&vhalf rise=1 td=$&topen1
meas tran t_write_read_late trig v(wd_pin) val=$&vhalf rise=1 td=$&topen6 targ v(rd_a) val=$&vhalf rise=1 td=$&topen6

* rd at the end of each read phase
meas tran rd_cycle1 find v(rd_a) at=$&tend1
meas tran rd_cycle2 find v(rd_a) at=$&tend2
meas tran rd_cycle3 find v(rd_a) at=$&tend3
meas tran rd_cycle4 find v(rd_a) at=$&tend4
meas tran rd_cycle5 find v(rd_a) at=$&tend5
meas tran rd_cycle6 find v(rd_a) at=$&tend6

* setup inside the macro: earliest wordline against the latest settled input, cycles 1 to 6;
* we stays high from cycle 0 into cycle 1, so its edges are timed in cycles 2, 4 and 5
meas tran t_rwl_cycle1 when v(rwl_a3)=$&vhalf rise=1 td=$&tcycle1
meas tran t_wwl_cycle1 when v(wwl_a)=$&vhalf rise=1 td=$&tcycle1
meas tran t_wd_cycle1 when v(wd_a3)=$&vhigh rise=1 td=$&tcycle1
meas tran t_wd_n_cycle1 when v(wd_a_n3)=$&vlow fall=1 td=$&tcycle1
meas tran t_re_in_cycle1 when v(xrow3.re_in)=$&vhigh rise=1 td=$&tcycle1
meas tran t_rwl_cycle2 when v(rwl_a3)=$&vhalf rise=1 td=$&tcycle2
meas tran t_wd_cycle2 when v(wd_a3)=$&vlow fall=1 td=$&tcycle2
meas tran t_wd_n_cycle2 when v(wd_a_n3)=$&vhigh rise=1 td=$&tcycle2
meas tran t_wwl_a_n_cycle2 when v(wwl_a_n)=$&vhigh rise=1 td=$&tcycle2
meas tran t_we_en_cycle2 when v(we_en)=$&vlow fall=1 td=$&tcycle2
meas tran t_rwl_cycle3 when v(rwl_a11)=$&vhalf rise=1 td=$&tcycle3
meas tran t_re_in_cycle3 when v(xrow11.re_in)=$&vhigh rise=1 td=$&tcycle3
meas tran t_re_off_cycle3 when v(xrow3.re_in)=$&vlow fall=1 td=$&tcycle3
meas tran t_rwl_cycle4 when v(rwl_a3)=$&vhalf rise=1 td=$&tcycle4
meas tran t_wwl_cycle4 when v(wwl_a)=$&vhalf rise=1 td=$&tcycle4
meas tran t_wwl_a_n_cycle4 when v(wwl_a_n)=$&vlow fall=1 td=$&tcycle4
meas tran t_we_en_cycle4 when v(we_en)=$&vhigh rise=1 td=$&tcycle4
meas tran t_re_in_cycle4 when v(xrow3.re_in)=$&vhigh rise=1 td=$&tcycle4
meas tran t_rwl_cycle5 when v(rwl_a3)=$&vhalf rise=1 td=$&tcycle5
meas tran t_rwl11_cycle5 when v(rwl_a11)=$&vhalf rise=1 td=$&tcycle5
meas tran t_wwl_a_n_cycle5 when v(wwl_a_n)=$&vhigh rise=1 td=$&tcycle5
meas tran t_we_en_cycle5 when v(we_en)=$&vlow fall=1 td=$&tcycle5
meas tran t_re_in_cycle5 when v(xrow11.re_in)=$&vhigh rise=1 td=$&tcycle5
meas tran t_rwl_cycle6 when v(rwl_a3)=$&vhalf rise=1 td=$&tcycle6
meas tran t_wwl_cycle6 when v(wwl_a)=$&vhalf rise=1 td=$&tcycle6
meas tran t_wd_cycle6 when v(wd_a3)=$&vhigh rise=1 td=$&tcycle6
meas tran t_wd_n_cycle6 when v(wd_a_n3)=$&vlow fall=1 td=$&tcycle6
meas tran t_wwl_a_n_cycle6 when v(wwl_a_n)=$&vlow fall=1 td=$&tcycle6
meas tran t_we_en_cycle6 when v(we_en)=$&vhigh rise=1 td=$&tcycle6
meas tran t_re_off_cycle6 when v(xrow11.re_in)=$&vlow fall=1 td=$&tcycle6

* sag of the data line that sources the flipping current, whole row written in cycles 1 and 4
meas tran wd_min_cycle1 min v(wd_a3) from=$&t_wd_cycle1 to=$&tend1
meas tran wd_n_min_cycle4 min v(wd_a_n3) from=$&tcycle4 to=$&tend4

let delay_ns = t_write_read*1e9
let clk_to_rd_ns = t_clk_rd*1e9
let delay_late_ns = t_write_read_late*1e9
let errors = (rd_cycle1 lt vhalf) + (rd_cycle2 lt vhalf) + (rd_cycle3 lt vhalf) + (rd_cycle4 gt vhalf) + (rd_cycle5 gt vhalf) + (rd_cycle6 lt vhalf)
compose wordline1 values $&t_rwl_cycle1 $&t_wwl_cycle1
compose settled1 values $&t_wd_cycle1 $&t_wd_n_cycle1 $&t_re_in_cycle1
compose wordline2 values $&t_rwl_cycle2
compose settled2 values $&t_wd_cycle2 $&t_wd_n_cycle2 $&t_wwl_a_n_cycle2 $&t_we_en_cycle2
compose wordline3 values $&t_rwl_cycle3
compose settled3 values $&t_re_in_cycle3 $&t_re_off_cycle3
compose wordline4 values $&t_rwl_cycle4 $&t_wwl_cycle4
compose settled4 values $&t_wwl_a_n_cycle4 $&t_we_en_cycle4 $&t_re_in_cycle4
compose wordline5 values $&t_rwl_cycle5 $&t_rwl11_cycle5
compose settled5 values $&t_wwl_a_n_cycle5 $&t_we_en_cycle5 $&t_re_in_cycle5
compose wordline6 values $&t_rwl_cycle6 $&t_wwl_cycle6
compose settled6 values $&t_wd_cycle6 $&t_wd_n_cycle6 $&t_wwl_a_n_cycle6 $&t_we_en_cycle6 $&t_re_off_cycle6
let margin1 = vecmin(wordline1) - vecmax(settled1)
let margin2 = vecmin(wordline2) - vecmax(settled2)
let margin3 = vecmin(wordline3) - vecmax(settled3)
let margin4 = vecmin(wordline4) - vecmax(settled4)
let margin5 = vecmin(wordline5) - vecmax(settled5)
let margin6 = vecmin(wordline6) - vecmax(settled6)
compose margin values $&margin1 $&margin2 $&margin3 $&margin4 $&margin5 $&margin6
let setup_ps = vecmin(margin)*1e12
echo "delay_ns = $&delay_ns"
echo "clk_to_rd_ns = $&clk_to_rd_ns"
echo "delay_late_ns = $&delay_late_ns"
echo "errors = $&errors"
echo "setup_ps = $&setup_ps"
let wd_sag_pct = 100*(1 - (wd_min_cycle1 + wd_n_min_cycle4 - abs(wd_min_cycle1 - wd_n_min_cycle4))/2/(2*vhalf))
echo "wd_sag_pct = $&wd_sag_pct"

* header drop, cycles 1 to 6
meas tran vvdd_min min v(vvdd) from=$&tcycle1 to=$&tstop
let vvdd_drop_mv = (2*vhalf - vvdd_min)*1e3
echo "vvdd_drop_mv = $&vvdd_drop_mv"
.endc
.end
