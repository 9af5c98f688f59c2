* Read stacks discharging a half bitline against its keeper, through the bypass and from a stored 1

.include @HEADER@
.include @NETLIST@

* PARAMETERS
* Edges are placed as the wordline and phase benches measured them. The wordlines stay
* open far longer than a phase, so that a slow discharge against a strong keeper still
* gives a finite delay.
.param trwl_ns=@RWL_NS@ trwl_slew_ns=@RWL_SLEW_NS@
.param twwl_ns=@WWL_NS@ twwl_slew_ns=@WWL_SLEW_NS@
.param tpch_ns=@PCH_NS@ tpch_slew_ns=@PCH_SLEW_NS@
.param tclose_ns=12.0        $ wordlines fall, precharge returns 0.2 ns later
.param cbl=11.2f             $ a half bitline, from the extracted half column
.param cload_rd=10f

* SOURCES
vsupply vpwr 0 {vdd}
vcore vvdd 0 {vdd}
vrwl rwl 0 pwl(0 0 {(trwl_ns - trwl_slew_ns/2)*1e-9} 0 {(trwl_ns + trwl_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns - trwl_slew_ns/2)*1e-9} {vdd} {(tclose_ns + trwl_slew_ns/2)*1e-9} 0)
vwwl wwl 0 pwl(0 0 {(twwl_ns - twwl_slew_ns/2)*1e-9} 0 {(twwl_ns + twwl_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns - twwl_slew_ns/2)*1e-9} {vdd} {(tclose_ns + twwl_slew_ns/2)*1e-9} 0)
vpch pch_n 0 pwl(0 0 {(tpch_ns - tpch_slew_ns/2)*1e-9} 0 {(tpch_ns + tpch_slew_ns/2)*1e-9} {vdd}
+ {(tclose_ns + 0.2 - tpch_slew_ns/2)*1e-9} {vdd} {(tclose_ns + 0.2 + tpch_slew_ns/2)*1e-9} 0)
vground vss 0 0

* BYPASS
* Row 3 is written with 1 while it is read, the column's Q branches are cut by wwl_n low,
* and the other rows are written with the 0 they hold.
xbypass0 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass1 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass2 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass3 wwl vss vvdd vss rwl bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass4 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass5 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass6 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xbypass7 wwl vss vss vvdd vss bl_bypass vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xpch_bypass bl_bypass pch_n vvdd vss mrf_pch
cbl_bypass bl_bypass vss {cbl}
xlatch_bypass vvdd bl_bypass vss vpwr rd_bypass vvdd vpwr vss mrf_latch
crd_bypass rd_bypass vss {cload_rd}

* STORED BIT
* Row 3 holds 1, the column is not written, so its Q branches are selected.
xstored0 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored1 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored2 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored3 vss vvdd vss vvdd rwl bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored4 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored5 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored6 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xstored7 vss vvdd vss vvdd vss bl_stored vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell
xpch_stored bl_stored pch_n vvdd vss mrf_pch
cbl_stored bl_stored vss {cbl}
xlatch_stored vvdd bl_stored vss vpwr rd_stored vvdd vpwr vss mrf_latch
crd_stored rd_stored vss {cload_rd}

* INITIAL STATE
.ic v(xbypass0.q)=0 v(xbypass0.qb)={vdd} v(xstored0.q)=0 v(xstored0.qb)={vdd}
.ic v(xbypass1.q)=0 v(xbypass1.qb)={vdd} v(xstored1.q)=0 v(xstored1.qb)={vdd}
.ic v(xbypass2.q)=0 v(xbypass2.qb)={vdd} v(xstored2.q)=0 v(xstored2.qb)={vdd}
.ic v(xbypass4.q)=0 v(xbypass4.qb)={vdd} v(xstored4.q)=0 v(xstored4.qb)={vdd}
.ic v(xbypass5.q)=0 v(xbypass5.qb)={vdd} v(xstored5.q)=0 v(xstored5.qb)={vdd}
.ic v(xbypass6.q)=0 v(xbypass6.qb)={vdd} v(xstored6.q)=0 v(xstored6.qb)={vdd}
.ic v(xbypass7.q)=0 v(xbypass7.qb)={vdd} v(xstored7.q)=0 v(xstored7.qb)={vdd}
.ic v(xbypass3.q)=0 v(xbypass3.qb)={vdd} v(xstored3.q)={vdd} v(xstored3.qb)=0
.ic v(xlatch_bypass.x)=0 v(xlatch_bypass.hold)={vdd} v(xlatch_stored.x)=0 v(xlatch_stored.hold)={vdd}

.control
set num_threads=1
tran 5p 14n 0 20p
write @RAW@ v(rwl) v(wwl) v(pch_n) v(bl_bypass) v(bl_stored) i(vcore)
.endc
.end
