.subckt mrf_ctrl clk rst_n sleep ready run clamp rel dis en_n0 en_n1 en_n2 en_n3 vdd vss

* INPUT LOADS
* Gate and wire load of the synthesised sequencer on each input pin
cclk clk vss 5f
crst rst_n vss 5f
csleep sleep vss 5f

* INPUT BRIDGES
ain [clk rst_n sleep] [clk_d rst_n_d sleep_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* Port order is mrf_seq's own, inputs clk rst_n sleep and outputs ready run
* clamp rel dis hdr_en_n. ivlng hands a vector over most significant bit
* first, so hdr_en_n comes in as en3 down to en0. delay stands for the clock
* to output time of the kit's flip-flops at tt.
aseq [clk_d rst_n_d sleep_d] [ready_d run_d clamp_d rel_d dis_d en3_d en2_d en1_d en0_d] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mrf_seq.vvp"] delay=300p

* OUTPUT BRIDGES
aout [ready_d run_d clamp_d rel_d dis_d en0_d en1_d en2_d en3_d]
+ [ready_a run_a clamp_a rel_a dis_a en0_a en1_a en2_a en3_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT BUFFERS
xbready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbrun run_a vss vss vdd vdd run sky130_fd_sc_hd__buf_4 $ phase latches across the macro
xbclamp clamp_a vss vss vdd vdd clamp sky130_fd_sc_hd__buf_4 $ clamp gates of every wordline driver
xbrel rel_a vss vss vdd vdd rel sky130_fd_sc_hd__buf_4 $ output gates of 32 latches
xbdis dis_a vss vss vdd vdd dis sky130_fd_sc_hd__buf_2
xben0 en0_a vss vss vdd vdd en_n0 sky130_fd_sc_hd__buf_2
xben1 en1_a vss vss vdd vdd en_n1 sky130_fd_sc_hd__buf_2
xben2 en2_a vss vss vdd vdd en_n2 sky130_fd_sc_hd__buf_2
xben3 en3_a vss vss vdd vdd en_n3 sky130_fd_sc_hd__buf_2

.ends mrf_ctrl
