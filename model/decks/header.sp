* Header wake steps with their inrush peaks, entry, and the sleep current of a cell and a latch

.include @HEADER@
.include @NETLIST@

* PARAMETERS
.param tedge_ns=0.08
.param rsource=100
.param twake_ns=2.0          $ dis falls, segment 0 opens
.param tstep_ns=5.0          $ wake steps one cycle apart
.param tentry_ns=22.0        $ every segment off, dis high
.param tstop_ns=60.0
.param cperiph=10p           $ drivers, latches, precharge and phase generator on vvdd, as the hdr bench
.param cwire=20f             $ 100 um from the sequencer to the header

* SOURCES
vsupply vpwr 0 {vdd}
vdis dis_source 0 pwl(0 {vdd} {(twake_ns - tedge_ns/2)*1e-9} {vdd} {(twake_ns + tedge_ns/2)*1e-9} 0
+ {(tentry_ns - tedge_ns/2)*1e-9} 0 {(tentry_ns + tedge_ns/2)*1e-9} {vdd})
ven1 en1_source 0 pwl(0 {vdd} {(twake_ns + tstep_ns - tedge_ns/2)*1e-9} {vdd}
+ {(twake_ns + tstep_ns + tedge_ns/2)*1e-9} 0
+ {(tentry_ns - tedge_ns/2)*1e-9} 0 {(tentry_ns + tedge_ns/2)*1e-9} {vdd})
ven23 en23_source 0 pwl(0 {vdd} {(twake_ns + 2*tstep_ns - tedge_ns/2)*1e-9} {vdd}
+ {(twake_ns + 2*tstep_ns + tedge_ns/2)*1e-9} 0
+ {(tentry_ns - tedge_ns/2)*1e-9} 0 {(tentry_ns + tedge_ns/2)*1e-9} {vdd})
rdis dis_source dis {rsource}
ren1 en1_source en_n1 {rsource}
ren23 en23_source en_n23 {rsource}
cdis dis 0 {cwire}
cen1 en_n1 0 {cwire}
cen23 en_n23 0 {cwire}
vground vss 0 0

* DEVICE UNDER TEST
xhdr dis en_n1 en_n23 en_n23 dis vpwr vvdd vss mrf_hdr
cperiph vvdd vss {cperiph}
.ic v(vvdd)=0

* SLEEP CURRENT OF ONE CELL AND ONE LATCH
* Lines of the collapsed supply at 0 V, rel low, each on its own always-on source.
vcell vcell 0 {vdd}
xcell vss vss vss vss vss vss vss vss vss vss vss vss vcell vss mrf_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
vlatch vlatch 0 {vdd}
xlatch vss vss vss vss rd_sleep vss vlatch vss mrf_latch

.control
set num_threads=1
tran 10p 60n 0 50p
write @RAW@ v(dis) v(en_n1) v(en_n23) v(vvdd) v(xhdr.g1) i(vsupply) i(vcell) i(vlatch)
.endc
.end
