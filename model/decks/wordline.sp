* Wordline drivers from the phase line, into a row's rwl and a column's wwl

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* PARAMETERS
.param tph_ns=1.0            $ ph crosses half the supply here, falls 2 ns later
.param tslew_ns=@PH_SLEW_NS@ $ ph's edge, 0 to 100 %, from the phase bench
.param cwire_rwl=46.7f       $ the other 15 columns at 3.11 fF, from the extracted half column
.param cwwl_column=40f       $ a column's wwl, two halves at 20.0 fF
.param rsource=100
.param hdr_share=0.0625      $ one column of 16
.csparam vhalf={vdd/2}

* SOURCES
vsupply vpwr 0 {vdd}
vph ph 0 pwl(0 0 {(tph_ns - tslew_ns/2)*1e-9} 0 {(tph_ns + tslew_ns/2)*1e-9} {vdd}
+ {(tph_ns + 2 - tslew_ns/2)*1e-9} {vdd} {(tph_ns + 2 + tslew_ns/2)*1e-9} 0)
ven en 0 {vdd}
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

* each driver through its own ammeter, for its energy
vrow vrow vvdd 0
vcolumn vcolumn vvdd 0

* READ WORDLINE
* the read feet of 16 cells, which hold 0 so that no stack conducts
xrwl en ph vss rwl vrow vpwr vss mrf_wldrv
crwl rwl vss {cwire_rwl}
xrowcell vss vrow vss vrow rwl vrow vss vrow vss vrow vss vrow vpwr vss mrf_cell m=16

* WRITE WORDLINE
* the write access devices and bypass selects of a column's 16 cells, written with the 0 they hold
xwwl en ph vss wwl vcolumn vpwr vss mrf_wldrv
cwwl wwl vss {cwwl_column}
xcolcell wwl vss vss vcolumn vss vcolumn vss vcolumn vss vcolumn vss vcolumn vpwr vss mrf_cell m=16
.ic v(xrowcell.q)=0 v(xrowcell.qb)={vdd} v(xcolcell.q)=0 v(xcolcell.qb)={vdd}

.control
set num_threads=1
tran 5p 5n 0 10p
write @RAW@ v(ph) v(rwl) v(wwl) i(vrow) i(vcolumn)
.endc
.end
