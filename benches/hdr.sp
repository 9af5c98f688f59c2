Header wake-up, drop and sleep current, driven by the sequencer in co-simulation

* INCLUDES
.include netlist/mrf_ctrl.spice

* PARAMETERS
.param tclk=5n trf=100p rsrc=100
.param tin=0.1n                    $ inputs change this long after the rising edge
.param treset=0.5n                 $ rst_n pulse, so the sequencer starts asleep
.param twake=40n                   $ rising edge that samples sleep low, vvdd discharged by then
.param trelease={twake - 3n}       $ rst_n rises in the cycle before the wake edge
.param tsleep=75n                  $ rising edge that samples sleep high
.param tstop=150n                  $ sleep current settles about 40 ns after dis rises
.param cperiph=10p                 $ drivers, latches, precharge and phase generator on vvdd
.param iavg=3.5m ipeak=25m tpk=0.1n tflat=10p
.param idc={iavg - ipeak*(tpk + tflat)/(tclk/2)}
.param tload={twake + 3*tclk}      $ first phase A after wake
.param tunload={tsleep + tclk/2}   $ the phase A under way at entry completes
.param npeak={(tunload - tload)/(tclk/2)}
.param cwire=20f                   $ 100 um from the sequencer to the header

* SOURCES
* The sequencer's buffers have their own supply, so i(vdd) is the header's alone
vdd vdd 0 {vdd}
vctl vctl 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {tclk - trf/2} {trf} {trf} {tclk/2 - trf} {tclk})
* The sequencer's inputs start at 0 in co-simulation, which is no reset event,
* so rst_n starts high and falls once. Until then the outputs are 0 and the
* header is on, which the operating point includes.
vrst rst_s 0 pwl(0 {vdd} {treset} {vdd} {treset + trf} 0 {trelease} 0 {trelease + trf} {vdd})
vsleep sleep_s 0 pwl(0 0 {tsleep - tclk + tin} 0 {tsleep - tclk + tin + trf} {vdd})
rclk clk_s clk {rsrc}
rrst rst_s rst_n {rsrc}
rsleep sleep_s sleep {rsrc}

* DEVICE UNDER TEST
xctl clk rst_n sleep ready run clamp rel dis en_n0 en_n1 en_n2 en_n3 vctl 0 mrf_ctrl
xhdr en_n0 en_n1 en_n2 en_n3 dis vdd vvdd 0 mrf_hdr
cen0 en_n0 0 {cwire}
cen1 en_n1 0 {cwire}
cen2 en_n2 0 {cwire}
cen3 en_n3 0 {cwire}
cdis dis 0 {cwire}
cready ready 0 10f
crun run 0 50f
cclamp clamp 0 200f
crel rel 0 200f

* Periphery on vvdd, with its capacitance, its mean current and a 0.2 ns peak
* at every phase edge from the first phase A after wake to the end of the last
cperiph vvdd 0 {cperiph}
iload vvdd 0 pwl(0 0 {tload} 0 {tload + trf} {idc} {tunload} {idc} {tunload + trf} 0)
* A zero pulse width would leave the pulse high, hence the 10 ps top.
ipeak vvdd 0 pulse(0 {ipeak} {tload} {tpk} {tpk} {tflat} {tclk/2} {npeak})

* Segment 0 alone with vvdd held at 0 V, for its saturation current
vdd0 vdd0 0 {vdd}
von0 on0 0 0
voff0 off0 0 {vdd}
vvvdd0 vvdd0 0 0
xseg0 on0 off0 off0 off0 on0 vdd0 vvdd0 0 mrf_hdr

* PROBES
.csparam tclk={tclk} twake={twake} tsleep={tsleep} tstop={tstop}
.csparam tload={tload} tunload={tunload} vsupply={vdd}
.save v(vvdd) i(vdd) i(vvvdd0) v(en_n0) v(en_n1) v(en_n2) v(en_n3) v(xhdr.g1) v(xhdr.g2) v(dis) v(run) v(clamp) v(ready)

* CONTROL
.control
tran 10p $&tstop
let ihdr_ma = -i(vdd)*1e3
let iseg0_ma = i(vvvdd0)*1e3
let idd_ua = -i(vdd)*1e6
let drop_mv_t = (vsupply - v(vvdd))*1e3
let vvdd_mv = v(vvdd)*1e3
let vhalf = vsupply/2
let vten = vsupply*0.1
let tw1 = twake + tclk
let tw2 = twake + 2*tclk
let tw3 = twake + 3*tclk
let tdrop = tload + 2*tclk
let tdrop_end = tunload - tclk/2
let toff = tstop - 2*tclk
let tearly = tstop - 4*tclk
let tearly_end = tstop - 2*tclk

meas tran inrush_ma max ihdr_ma from=$&twake to=$&tw3
meas tran inrush0_ma max ihdr_ma from=$&twake to=$&tw1
meas tran inrush1_ma max ihdr_ma from=$&tw1 to=$&tw2
meas tran inrush2_ma max ihdr_ma from=$&tw2 to=$&tw3
meas tran seg0_ma find iseg0_ma at=$&twake
meas tran drop_mv avg drop_mv_t from=$&tdrop to=$&tdrop_end
meas tran drop_peak_mv max drop_mv_t from=$&tload to=$&tunload
meas tran idd_early_ua avg idd_ua from=$&tearly to=$&tearly_end
meas tran idd_off_ua avg idd_ua from=$&toff to=$&tstop
meas tran vvdd_off_mv avg vvdd_mv from=$&toff to=$&tstop
meas tran vvdd_ready_v find v(vvdd) at=$&tw3
meas tran en0_s when v(en_n0)=$&vhalf fall=1 td=$&twake
meas tran en1_s when v(en_n1)=$&vhalf fall=1 td=$&twake
meas tran en2_s when v(en_n2)=$&vhalf fall=1 td=$&twake
meas tran en3_s when v(en_n3)=$&vhalf fall=1 td=$&twake
meas tran g1_s when v(xhdr.g1)=$&vten fall=1 td=$&twake
meas tran g2_s when v(xhdr.g2)=$&vten fall=1 td=$&twake
meas tran unclamp_s when v(clamp)=$&vhalf fall=1 td=$&twake
meas tran run_s when v(run)=$&vhalf rise=1 td=$&twake
meas tran ready_s when v(ready)=$&vhalf rise=1 td=$&twake
meas tran stop_s when v(run)=$&vhalf fall=1 td=$&tsleep
meas tran clamp_s when v(clamp)=$&vhalf rise=1 td=$&tsleep
meas tran dis_s when v(dis)=$&vhalf rise=1 td=$&tsleep

let wake_en0_ns = (en0_s - twake)*1e9
let wake_en1_ns = (en1_s - twake)*1e9
let wake_en2_ns = (en2_s - twake)*1e9
let wake_en3_ns = (en3_s - twake)*1e9
let wake_g1_ns = (g1_s - twake)*1e9
let wake_g2_ns = (g2_s - twake)*1e9
let wake_clamp_ns = (unclamp_s - twake)*1e9
let wake_run_ns = (run_s - twake)*1e9
let wake_ready_ns = (ready_s - twake)*1e9
let entry_run_ns = (stop_s - tsleep)*1e9
let entry_clamp_ns = (clamp_s - tsleep)*1e9
let entry_dis_ns = (dis_s - tsleep)*1e9
echo "wake_en0_ns = $&wake_en0_ns"
echo "wake_en1_ns = $&wake_en1_ns"
echo "wake_en2_ns = $&wake_en2_ns"
echo "wake_en3_ns = $&wake_en3_ns"
echo "wake_g1_ns = $&wake_g1_ns"
echo "wake_g2_ns = $&wake_g2_ns"
echo "wake_clamp_ns = $&wake_clamp_ns"
echo "wake_run_ns = $&wake_run_ns"
echo "wake_ready_ns = $&wake_ready_ns"
echo "entry_run_ns = $&entry_run_ns"
echo "entry_clamp_ns = $&entry_clamp_ns"
echo "entry_dis_ns = $&entry_dis_ns"
.endc

.end
