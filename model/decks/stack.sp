* Read stacks of one column discharging both half bitlines against their keepers, through the bypass and from a stored 1

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/netlist/mrf_col.spice

* PARAMETERS
* Each phase places its edges as the wordline and phase benches measured them, as lags after
* the phase edge. The bypass phase stays open far longer than a phase, so that a slow discharge
* against a strong keeper still gives a finite delay.
.param trwl_lag_ns=@RWL_LAG_NS@ trwl_slew_ns=@RWL_SLEW_NS@
.param twwl_lag_ns=@WWL_LAG_NS@ twwl_slew_ns=@WWL_SLEW_NS@
.param tpch_lag_ns=@PCH_LAG_NS@ tpch_slew_ns=@PCH_SLEW_NS@
.param tclear_ns=1.0         $ phase 0 writes 0 into every row, nothing read
.param tdata_ns=2.5          $ rows 3 and 11 take a 1, then 0 again at tdeselect_ns
.param tbypass_ns=3.0        $ phase 1 writes rows 3 and 11 while reading them
.param tclose_ns=12.0        $ wordlines fall, precharge returns 0.2 ns later
.param tdeselect_ns=13.0     $ wwl_a_n rises, the column is no longer written
.param tstored_ns=14.0       $ phase 2 reads the stored 1 of rows 3 and 11
.param tedge_ns=0.08
.param rsource=100
.param hdr_share=0.0625      $ one column of 16
.param cload_rd=10f          $ pin load, mrf_col carries the route

* SOURCES
vsupply vpwr 0 {vdd}
vground vss 0 0

* header share
* vvdd comes from a sixteenth of mrf_hdr, every segment on and the discharge off, as in the wtr
* deck. vcore feeds the share alone, so its current is the column's.
vcore vcore 0 {vdd}
ven_n en_n_source 0 0
ren_n en_n_source en_n_pin {rsource}
xen_nbuf en_n_pin vss vss vpwr vpwr en_n sky130_fd_sc_hd__buf_2
vdis dis_source 0 0
rdis dis_source dis_pin {rsource}
xdisbuf dis_pin vss vss vpwr vpwr dis sky130_fd_sc_hd__buf_2
xhdr en_n en_n en_n en_n dis vcore vvdd vss mrf_hdr m={hdr_share}

* wordlines, selects and data of port A
vrwl rwl 0 pwl(0 0 {(tbypass_ns + trwl_lag_ns - trwl_slew_ns/2)*1e-9} 0
+ {(tbypass_ns + trwl_lag_ns + trwl_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns - trwl_slew_ns/2)*1e-9} {vdd} {(tclose_ns + trwl_slew_ns/2)*1e-9} 0
+ {(tstored_ns + trwl_lag_ns - trwl_slew_ns/2)*1e-9} 0 {(tstored_ns + trwl_lag_ns + trwl_slew_ns/2)*1e-9} {vdd})
vwwl wwl 0 pwl(0 0 {(tclear_ns + twwl_lag_ns - twwl_slew_ns/2)*1e-9} 0
+ {(tclear_ns + twwl_lag_ns + twwl_slew_ns/2)*1e-9} {vdd}
+ {(tclear_ns + 1 - twwl_slew_ns/2)*1e-9} {vdd} {(tclear_ns + 1 + twwl_slew_ns/2)*1e-9} 0
+ {(tbypass_ns + twwl_lag_ns - twwl_slew_ns/2)*1e-9} 0 {(tbypass_ns + twwl_lag_ns + twwl_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns - twwl_slew_ns/2)*1e-9} {vdd} {(tclose_ns + twwl_slew_ns/2)*1e-9} 0)
vwwl_n wwl_n 0 pwl(0 0 {(tdeselect_ns - tedge_ns/2)*1e-9} 0 {(tdeselect_ns + tedge_ns/2)*1e-9} {vdd})
vwd wd 0 pwl(0 0 {(tdata_ns - tedge_ns/2)*1e-9} 0 {(tdata_ns + tedge_ns/2)*1e-9} {vdd}
+ {(tdeselect_ns - tedge_ns/2)*1e-9} {vdd} {(tdeselect_ns + tedge_ns/2)*1e-9} 0)
vwd_n wd_n 0 pwl(0 {vdd} {(tdata_ns - tedge_ns/2)*1e-9} {vdd} {(tdata_ns + tedge_ns/2)*1e-9} 0
+ {(tdeselect_ns - tedge_ns/2)*1e-9} 0 {(tdeselect_ns + tedge_ns/2)*1e-9} {vdd})

* precharge and latch reset of port A
* Precharge holds until each phase releases it, and returns 0.2 ns after the bypass phase closes.
* The latch is reset until each phase edge.
vpch pch_n 0 pwl(0 0 {(tbypass_ns + tpch_lag_ns - tpch_slew_ns/2)*1e-9} 0
+ {(tbypass_ns + tpch_lag_ns + tpch_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns + 0.2 - tpch_slew_ns/2)*1e-9} {vdd} {(tclose_ns + 0.2 + tpch_slew_ns/2)*1e-9} 0
+ {(tstored_ns + tpch_lag_ns - tpch_slew_ns/2)*1e-9} 0 {(tstored_ns + tpch_lag_ns + tpch_slew_ns/2)*1e-9} {vdd})
vrst rst 0 pwl(0 {vdd} {(tbypass_ns - tedge_ns/2)*1e-9} {vdd} {(tbypass_ns + tedge_ns/2)*1e-9} 0
+ {(tclose_ns - tedge_ns/2)*1e-9} 0 {(tclose_ns + tedge_ns/2)*1e-9} {vdd}
+ {(tstored_ns - tedge_ns/2)*1e-9} {vdd} {(tstored_ns + tedge_ns/2)*1e-9} 0)
vrel rel 0 {vdd}

* DEVICE UNDER TEST
* Row 3 lies on the drawn half column's own bitline, row 11 on the other half's, as in the wtr
* deck. The cells start at random and phase 0 clears them, because the drawn half column takes
* no .ic: where the layout does not match its schematic (a planted schematic fault, or a cell
* changed and not yet drawn), its inner nets lose their names. For the same reason the drawn
* half bitline is probed by the net that the script finds in the extraction. Port B is idle
* with its bitlines precharged and its latch reset.
xcol vvdd vpwr vss wwl wwl_n vss vvdd vss vss vss wd vss vss vss vss vss vss vss wd vss vss vss vss
+ vvdd vvdd vvdd wd_n vvdd vvdd vvdd vvdd vvdd vvdd vvdd wd_n vvdd vvdd vvdd vvdd
+ vss vss vss rwl vss vss vss vss vss vss vss rwl vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pch_n vss rst vpwr rel rd_a rd_b mrf_col
crd_a rd_a vss {cload_rd}
crd_b rd_b vss {cload_rd}

.control
set num_threads=1
tran 5p 17n 0 20p
let bl_top = v(xcol.xh.@BL_TOP@)
let bl_bottom = v(xcol.bl_a_bot)
write @RAW@ v(rwl) v(wwl) v(pch_n) bl_top bl_bottom v(vvdd) i(vcore)
.endc
.end
