One-column share of the header against the whole header: on-resistance, saturation current, capacitance

* PARAMETERS
.param rsource=100
.param fprobe=1meg
.param hdr_share=0.0625
.csparam fprobe={fprobe}

* SOURCES
vsupply vpwr 0 {vdd}
vground vss 0 0
ven en_source 0 0
ren en_source en_n {rsource}
vdis dis_source 0 0
rdis dis_source dis {rsource}

* vvdd of each header is held by its own source, at vdd for the small-signal figures
vwhole vvdd_whole 0 dc {vdd} ac 1
vshare vvdd_share 0 dc {vdd} ac 1

* DEVICE UNDER TEST
* Every segment on and the discharge off, as in an active phase.
xwhole en_n en_n en_n en_n dis vpwr vvdd_whole vss mrf_hdr
xshare en_n en_n en_n en_n dis vpwr vvdd_share vss mrf_hdr m={hdr_share}

* CONTROL
.control
ac lin 1 $&fprobe $&fprobe
let omega = 2*pi*fprobe
let ron_whole_ohm = 1/real(-i(vwhole))
let ron_share_ohm = 1/real(-i(vshare))
let cap_whole_pf = imag(-i(vwhole))/omega*1e12
let cap_share_pf = imag(-i(vshare))/omega*1e12
let ron_ratio = ron_share_ohm/ron_whole_ohm
let cap_ratio = cap_whole_pf/cap_share_pf
echo "ron_whole_ohm = $&ron_whole_ohm"
echo "ron_share_ohm = $&ron_share_ohm"
echo "ron_ratio = $&ron_ratio"
echo "cap_whole_pf = $&cap_whole_pf"
echo "cap_share_pf = $&cap_share_pf"
echo "cap_ratio = $&cap_ratio"

* saturation current into vvdd held at 0 V
alter vwhole dc=0
alter vshare dc=0
op
let isat_whole_ma = i(vwhole)*1e3
let isat_share_ma = i(vshare)*1e3
let isat_ratio = isat_whole_ma/isat_share_ma
echo "isat_whole_ma = $&isat_whole_ma"
echo "isat_share_ma = $&isat_share_ma"
echo "isat_ratio = $&isat_ratio"
.endc
.end
