* Set-dominant latch and its output gate into the pin and its route: set by a falling half bitline, reset, released

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* PARAMETERS
* The half bitline falls as the read stack bench's bypass bitline fell, and the reset has the
* edge of the phase bench's reset line.
.param trst_slew_ns=@RST_SLEW_NS@
.param tset_ns=2.0           $ bl_top crosses half the supply
.param trestore_ns=4.0       $ bl_top back high
.param treset_ns=5.0         $ reset pulse of 0.5 ns
.param trelease_ns=8.0       $ rel falls, after a second fall of bl_top at 6 ns
.param cload_rd=10f          $ pin load
.param cwire_rd=11.2f        $ route to the macro edge, as mrf_col carries it
.param tedge_ns=0.08
.param rsource=100
.param hdr_share=0.0625      $ one column of 16

* SOURCES
vsupply vpwr 0 {vdd}
vbl bl_top 0 pwl(0 {vdd}
@BL_FALL@
+ {(trestore_ns - tedge_ns/2)*1e-9} @BL_LOW@ {(trestore_ns + tedge_ns/2)*1e-9} {vdd}
@BL_FALL_AGAIN@
+ )
vrst rst 0 pwl(0 {vdd} {(1.0 - trst_slew_ns/2)*1e-9} {vdd} {(1.0 + trst_slew_ns/2)*1e-9} 0
+ {(treset_ns - trst_slew_ns/2)*1e-9} 0 {(treset_ns + trst_slew_ns/2)*1e-9} {vdd}
+ {(treset_ns + 0.5 - trst_slew_ns/2)*1e-9} {vdd} {(treset_ns + 0.5 + trst_slew_ns/2)*1e-9} 0)
vrel rel 0 pwl(0 {vdd} {(trelease_ns - tedge_ns/2)*1e-9} {vdd} {(trelease_ns + tedge_ns/2)*1e-9} 0)
vground vss 0 0

* header share
* vvdd comes from a sixteenth of mrf_hdr, every segment on and the discharge off, as in the wtr
* deck. vcore feeds the share alone, so its current is the block's.
vcore vcore 0 {vdd}
ven_n en_n_source 0 0
ren_n en_n_source en_n_pin {rsource}
xen_nbuf en_n_pin vss vss vpwr vpwr en_n sky130_fd_sc_hd__buf_2
vdis dis_source 0 0
rdis dis_source dis_pin {rsource}
xdisbuf dis_pin vss vss vpwr vpwr dis sky130_fd_sc_hd__buf_2
xhdr en_n en_n en_n en_n dis vcore vvdd vss mrf_hdr m={hdr_share}

* DEVICE UNDER TEST
* The latch of port A inside the drawn half column, set from bl_a_bot, its port. The schematic has
* no wiring on the latch's inner nodes, which the extraction puts at 2.4 fF on x alone, enough to
* move the read by tens of ps, so the model takes the drawn latch. The top half's rows stay idle.
vidle_n idle_n 0 {vdd}
vpch pch_n 0 pwl(0 0 0.5n 0 0.58n {vdd})
xhalf vss vss vss vss vss vss vss vss vss vss vss vss idle_n idle_n idle_n idle_n idle_n idle_n idle_n
+ idle_n vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss idle_n idle_n idle_n idle_n
+ idle_n idle_n idle_n idle_n vss vss vss vss vss vss vss vss bl_top vvdd pch_n vss rst vss rel rd
+ rd_b vvdd vpwr vss mrf_halfcol
crd rd vss {cload_rd + cwire_rd}
crd_b rd_b vss {cload_rd + cwire_rd}

* the schematic latch beside it, for comparison, on a share of its own
xhdr_schematic en_n en_n en_n en_n dis vcore vvdd_schematic vss mrf_hdr m={hdr_share}
xlatch bl_top vvdd_schematic rst rel rd_schematic vvdd_schematic vpwr vss mrf_latch
crd_schematic rd_schematic vss {cload_rd + cwire_rd}
.ic v(xlatch.x)=0 v(xlatch.hold)={vdd}

.control
set num_threads=1
tran 5p 10n 0 10p
write @RAW@ v(bl_top) v(rst) v(rel) v(rd) v(rd_schematic) i(vcore) i(vsupply)
.endc
.end
