mrf read stack against its keeper, and the read path through one stack and the latch

* INCLUDES
.include netlist/mrf_halfcol.spice

* OPTIONS
.option method=gear

* PARAMETERS
.param edge=80p rsrc=1k
.param phase_edge=170p     $ 10 to 90 % in about 135 ps, as ph_a in the wtr deck at ss
.param trst=0.3n tphase=0.4n tstop=2.0n
.param cload_rd=10f
.param cwire_rd=11.2f     $ rd's route to the macro edge, as the half bitline's own extracted wiring
.param cwire_rwl=46.7f    $ the other 15 columns of the row at 3.11 fF
.csparam tstop={tstop}
.csparam vhalf={vdd/2}
.csparam vhigh={0.95*vdd}
.csparam vsupply={vdd}

* SUPPLIES
* The always-on node is not called vdd, because ngspice substitutes the parameter vdd for a
* node of that name on long X lines.
vsupply vpwr 0 {vdd}
vvdd vvdd 0 {vdd}
vground vss 0 0

* KEEPER AND STACK CURRENTS
* One schematic cell and one precharge cell, each on a bitline held by a source. The control
* section steps their pins through the cases in turn. Port B only writes the stored bit.
xstack wwl_s wwl_s_n wd_s wd_s_n rwl_s bl_s wwl_sb vvdd wd_sb wd_sb_n vss vvdd vpwr vss mrf_cell
xkeeper bl_k vvdd vvdd vss mrf_pch
vwwl_s wwl_s 0 0
vwwl_s_n wwl_s_n 0 {vdd}
vwd_s wd_s 0 0
vwd_s_n wd_s_n 0 {vdd}
vrwl_s rwl_s 0 {vdd}
vwwl_sb wwl_sb 0 {vdd}
vwd_sb wd_sb 0 {vdd}
vwd_sb_n wd_sb_n 0 0
vbl_s bl_s 0 {vdd/2}
vbl_k bl_k 0 {vdd/2}

* READ PATH
* Row 3 of the drawn half column reads a 1 through its bypass: wwl and wd_a3 are high from the
* start, which also writes every row, and the read wordline rises last. The stack nodes are
* then charged from the bitline before the read, which is the slower start.
vphase phase_src 0 pwl 0 0 {tphase} 0 {tphase+phase_edge} {vdd}
rphase phase_src phase {rsrc}
xrwl vvdd phase vss rwl_a3 vvdd vpwr vss mrf_wldrv
crwl rwl_a3 vss {cwire_rwl}
* the foot gates of the row's other 15 cells
xfoot_load vss rwl_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* Precharge ends as the phase line rises, and the latch reset ends before it.
vpch pch_src 0 pwl 0 0 {tphase} 0 {tphase+edge} {vdd}
rpch pch_src pch_a_n {rsrc}
vrst rst_src 0 pwl 0 {vdd} {trst} {vdd} {trst+edge} 0
rrst rst_src rst_a {rsrc}

* Port B is idle, precharging with its latch held in reset, and both lower half bitlines are
* held at vvdd.
vrel rel 0 {vdd}
vlow low 0 0

* DEVICE UNDER TEST
xh vvdd low low vvdd low low low vvdd low low low low vvdd vvdd vvdd low vvdd vvdd vvdd vvdd low
+ low low rwl_a3 low low low low low low low low low low low low vvdd vvdd vvdd vvdd vvdd vvdd
+ vvdd vvdd low low low low low low low low vvdd vvdd pch_a_n low rst_a vvdd rel rd_a rd_b vvdd
+ vpwr vss mrf_halfcol
crd_pin rd_a vss {cload_rd}
crd_wire rd_a vss {cwire_rd}

* PROBES
.save v(rwl_a3) v(rd_a) i(vbl_s) i(vbl_k)

* CONTROL
.control
tran 5p $&tstop
meas tran t_read trig v(rwl_a3) val=$&vhalf rise=1 targ v(rd_a) val=$&vhalf rise=1
let rwl_to_rd_ns = t_read * 1e9
print rwl_to_rd_ns

* stored 1, bitline at half the supply
op
let current = -i(vbl_s)
set stack_q = "$&current"
let current = i(vbl_k)
set keeper_half = "$&current"

* written 1 through the bypass, port B idle
alter vwwl_sb dc = 0
alter vwwl_s dc = $&vsupply
alter vwwl_s_n dc = 0
alter vwd_s dc = $&vsupply
alter vwd_s_n dc = 0
op
let current = -i(vbl_s)
set stack_bypass = "$&current"

* stored 0 and no data, selects as with we high, bitlines at 0.95 vdd
alter vwwl_sb dc = $&vsupply
alter vwd_sb dc = 0
alter vwd_sb_n dc = $&vsupply
alter vwd_s dc = 0
alter vwd_s_n dc = $&vsupply
alter vbl_s dc = $&vhigh
alter vbl_k dc = $&vhigh
op
let current = -i(vbl_s)
set leak_we_high = "$&current"
let current = i(vbl_k)
set keeper_high = "$&current"

* the same with we low
alter vwwl_s dc = 0
alter vwwl_s_n dc = $&vsupply
op
let current = -i(vbl_s)
set leak_we_low = "$&current"

* A half bitline carries 8 cells, each with the two branches measured at once. The weaker
* stack and the larger leakage are judged.
let stack_q_ua = 1e6 * $stack_q
let stack_bypass_ua = 1e6 * $stack_bypass
let keeper_half_ua = 1e6 * $keeper_half
let leak_we_high_na = 8e9 * $leak_we_high
let leak_we_low_na = 8e9 * $leak_we_low
let keeper_high_ua = 1e6 * $keeper_high
let stack_ua = min(stack_q_ua, stack_bypass_ua)
let leak_na = max(leak_we_high_na, leak_we_low_na)
let keeper_stack_ratio = stack_ua / keeper_half_ua
let keeper_leak_ratio = 1e3 * keeper_high_ua / leak_na
print stack_q_ua stack_bypass_ua keeper_half_ua keeper_stack_ratio
print leak_we_high_na leak_we_low_na keeper_high_ua keeper_leak_ratio
.endc
.end
