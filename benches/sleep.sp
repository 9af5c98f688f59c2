Power-down and wake-up of the whole macro with data retained, clk stopped while the sleep current settles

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
.param reset_ns=1.0

* SOURCES
vsupply vdd 0 {vdd}
* The co-simulated sequencer sees only events, so reset falls after time zero.
vrst rst_n_src 0 pwl(0 {vdd} 0.2n {vdd} 0.28n 0 {reset_ns*1n-40p} 0 {reset_ns*1n+40p} {vdd})
rrst rst_n_src rst_n 200

* CONTROL
* The maximum step is 5 ns, not tstep, so that it can grow while clk is stopped. The edges
* keep their short steps through the error control.
* uic skips the operating point, which took about five CPU minutes at ff. Every node starts
* at 0 V, as in sleep, except the cells, and the reset collapses vvdd before the first edge.
.tran 100p {tstop_ns*1n} 0 5n uic
.control
run
set filetype=binary
write sleep.raw
.endc
.end
