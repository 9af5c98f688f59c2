* Phase replica from clk, with the loads of the phase, precharge and reset lines

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/netlist/mrf_phase.spice

* PARAMETERS
* wire loads as in the wtr bench, from the extracted half column
.param tclk_ns=5.0
.param tstart_ns=2.5
.param tedge_ns=0.08
.param rsource=100
.param cwire_phase=42f
.param cwire_pch=32.1f
.param cwire_rst=36.6f
.param hdr_share=0.0625   $ one column of 16
.csparam vhalf={vdd/2}

* SOURCES
vsupply vpwr 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {(tstart_ns - tedge_ns/2)*1e-9} {tedge_ns*1e-9} {tedge_ns*1e-9}
+ {(tclk_ns/2 - tedge_ns)*1e-9} {tclk_ns*1e-9})
rclk clk_source clk_pin {rsource}
vrun run 0 {vdd}
vrel rel 0 {vdd}
vclamp clamp 0 0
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
xphase clk_pin run rel clamp ph_a ph_b pch_a_n pch_b_n rst_a rst_b vvdd vpwr vss mrf_phase

* LOADS
* each phase line drives the ph inputs of 32 wordline drivers
cph_a ph_a vss {cwire_phase}
cph_b ph_b vss {cwire_phase}
xph_a_load vss ph_a clamp ph_a_idle vvdd vpwr vss mrf_wldrv m=32
xph_b_load vss ph_b clamp ph_b_idle vvdd vpwr vss mrf_wldrv m=32
cpch_a pch_a_n vss {cwire_pch}
cpch_b pch_b_n vss {cwire_pch}
xpch_a_load vvdd pch_a_n vvdd vss mrf_pch m=32
xpch_b_load vvdd pch_b_n vvdd vss mrf_pch m=32
crst_a rst_a vss {cwire_rst}
crst_b rst_b vss {cwire_rst}
xrst_a_load vvdd vvdd rst_a rel rst_a_idle vvdd vpwr vss mrf_latch m=16
xrst_b_load vvdd vvdd rst_b rel rst_b_idle vvdd vpwr vss mrf_latch m=16
.ic v(xrst_a_load.x)=0 v(xrst_a_load.hold)={vdd} v(xrst_b_load.x)=0 v(xrst_b_load.hold)={vdd}

.control
set num_threads=1
tran 5p 14.5n 0 10p
write @RAW@ v(clk_pin) v(ph_a) v(ph_b) v(pch_a_n) v(rst_a) i(vcore)
.endc
.end
