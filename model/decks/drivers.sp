* Row data, column select and read enable from their pins, into a row's and a column's lines

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* PARAMETERS
.param tedge_ns=0.08
.param rsource=100
.param tin_ns=1.0       $ pins cross half the supply here, and again 2 ns later
.param cwire_wd=46.2f   $ the other 15 columns at 3.08 fF, from the extracted half column
.param cwire_wd_n=35.4f
.param cwwl_n_column=25.2f    $ a column's wwl_n, two halves at 12.6 fF
.param hdr_share=0.0625   $ one column of 16
.csparam vhalf={vdd/2}

* SOURCES
vsupply vpwr 0 {vdd}
vwd wd_source 0 pwl(0 0 {(tin_ns - tedge_ns/2)*1e-9} 0 {(tin_ns + tedge_ns/2)*1e-9} {vdd}
+ {(tin_ns + 2 - tedge_ns/2)*1e-9} {vdd} {(tin_ns + 2 + tedge_ns/2)*1e-9} 0)
rwd wd_source wd_pin {rsource}
rwe wd_source we_pin {rsource}
rre wd_source re_pin {rsource}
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

* each path through its own ammeter, for its energy
vdata vdata vvdd 0
vselect vselect vvdd 0
venable venable vvdd 0

* ROW DATA
* a row's wd and wd_n carry the data gate and the write access devices of 16 cells
xwdbuf wd_pin vss vss vdata vdata wd_in sky130_fd_sc_hd__buf_2
xwd wd_in wd wd_n vdata vss mrf_wdrv
cwd wd vss {cwire_wd}
cwd_n wd_n vss {cwire_wd_n}
xwdcell wd_cell_wwl vss wd wd_n vss vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell m=16
vwd_cell_wwl wd_cell_wwl 0 0

* COLUMN SELECT
* we_en feeds the wwl driver, wwl_n the Q-branch selects of the column's 16 cells
xwebuf we_pin vss vss vselect vselect we_in sky130_fd_sc_hd__buf_2
xwe we_in we_en wwl_n vselect vss mrf_wdrv
xwwl we_en vss vss wwl_idle vvdd vpwr vss mrf_wldrv
cwwl_n wwl_n vss {cwwl_n_column}
xselcell vss wwl_n vss vvdd vss vvdd vss vvdd vss vvdd vss vvdd vpwr vss mrf_cell m=16
.ic v(xwdcell.q)=0 v(xwdcell.qb)={vdd} v(xselcell.q)=0 v(xselcell.qb)={vdd}

* READ ENABLE
xrebuf re_pin vss vss venable venable re_in sky130_fd_sc_hd__buf_2
xrwl re_in vss vss rwl_idle vvdd vpwr vss mrf_wldrv

.control
set num_threads=1
tran 5p 5n 0 10p
write @RAW@ v(wd_pin) v(wd) v(wd_n) v(we_pin) v(we_en) v(wwl_n) v(re_in) i(vdata) i(vselect) i(venable)
.endc
.end
