Pattern through the whole macro: every cell set, read, cleared and read, both ports, same-phase bypass

* INCLUDES
.include netlist/mrf_top.spice
.include netlist/mrf_array.spice
.include netlist/mrf_col.spice
.include netlist/mrf_halfcol.spice
.include netlist/mrf_phase.spice
.include netlist/mrf_ctrl.spice
.include benches/pattern_stim.spice

* PARAMETERS
.param tclk_ns=5.0
.param first_edge_ns=2.5
.param reset_ns=1.0
.param tstop_ns={first_edge_ns+(3+18.5)*tclk_ns}

* SOURCES
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {first_edge_ns*1n-40p} 80p 80p {tclk_ns*0.5n-80p} {tclk_ns*1n})
rclk clk_src clk 50
* The co-simulated sequencer sees only events, so reset falls after time zero.
vrst rst_n_src 0 pwl(0 {vdd} 0.2n {vdd} 0.28n 0 {reset_ns*1n-40p} 0 {reset_ns*1n+40p} {vdd})
rrst rst_n_src rst_n 200
vsleep sleep_src 0 0
rsleep sleep_src sleep 200

* CONTROL
* A tstep of 10 ps would also cap the internal step at 10 ps through the quiet
* parts of every phase. The edges keep their short steps through the error control.
* The operating point is skipped. ngspice applies each .ic in every operating-point
* iteration by scanning a whole matrix row, which cost 4.5 CPU minutes here for the
* 512 storage nodes. The cells start from their .ic and every other node settles
* during the reset and the wake-up, 17.5 ns before the first access.
.tran 100p {tstop_ns*1n} uic
.control
run
set filetype=binary
write pattern.raw
.endc
.end
