Power-down and wake-up of the whole macro with data retained, clk running throughout

* INCLUDES
.include netlist/mrf_top.spice
.include netlist/mrf_array.spice
.include netlist/mrf_col.spice
.include netlist/mrf_halfcol.spice
.include netlist/mrf_phase.spice
.include netlist/mrf_ctrl.spice
.include benches/sleep_stim.spice

* PARAMETERS
.param tclk_ns=5.0
.param first_edge_ns=2.5
.param reset_ns=1.0
.param tstop_ns={first_edge_ns+(3+14.5)*tclk_ns}

* SOURCES
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {first_edge_ns*1n-40p} 80p 80p {tclk_ns*0.5n-80p} {tclk_ns*1n})
rclk clk_src clk 50
* The co-simulated sequencer sees only events, so reset falls after time zero.
vrst rst_n_src 0 pwl(0 {vdd} 0.2n {vdd} 0.28n 0 {reset_ns*1n-40p} 0 {reset_ns*1n+40p} {vdd})
rrst rst_n_src rst_n 200

* CONTROL
* A tstep of 10 ps would also cap the internal step at 10 ps through the quiet
* parts of every phase. The edges keep their short steps through the error control.
.tran 100p {tstop_ns*1n}
.control
run
set filetype=binary
write sleep.raw
.endc
.end
