.subckt mrf_phase clk run rel clamp ph_a ph_b pch_a_n pch_b_n rst_a rst_b vvdd vdd vss

* CLOCK INPUT
* clk_e closes the run latches just after the edge that starts a phase
xclkbuf clk vss vss vvdd vvdd clk_e sky130_fd_sc_hd__buf_1

* PHASE DELAY
* The inputs change up to 0.2 ns after their clock edge at every corner, so the wordlines must wait
* a fixed time, not one that scales with the gates. A chain of gates standing for that window
* put the wordlines at 1.24 ns at ss to keep 100 ps of setup at ff. Each phase therefore waits on
* an RC of an n-diffusion resistor and an nfet gate. The resistor's +0.14 %/K offsets its
* high-resistance corner at ss -40 C, so the RC reaches half the supply 0.19 to 0.21 ns after its
* gate at ss and at ff alike, and only the gates around it scale. The gate ahead of each RC takes
* its port's run latch, so neither delay toggles while the phases are off.
xrepin_a clk run_a vss vss vvdd vvdd rep_a_in sky130_fd_sc_hd__nand2_2
xrepin_b clk run_b vss vss vvdd vvdd rep_b_in sky130_fd_sc_hd__and2_2
xdelay_a rep_a_in dl_a vss sky130_fd_pr__res_generic_nd w=0.42 l=13
* Port B's gate is an AND2, a stage slower than port A's NAND2, so its resistor is shorter.
xdelay_b rep_b_in dl_b vss sky130_fd_pr__res_generic_nd w=0.42 l=10
xcap_a vss dl_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 50 fF
xcap_b vss dl_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_a dl_a vss vss vvdd vvdd ck_a sky130_fd_sc_hd__inv_2
xinv_b dl_b vss vss vvdd vvdd ck_b sky130_fd_sc_hd__inv_2

* RUN LATCHES
* Each is transparent while its own phase is off, so run adds or drops whole phases.
xrun_a run clk_e vss vss vvdd vvdd run_a sky130_fd_sc_hd__dlxtn_1
xrun_b run clk_e vss vss vvdd vvdd run_b sky130_fd_sc_hd__dlxtp_1

* PHASE ENABLES
* A phase rises with its delay and falls with the clock, so the phases never overlap. The
* enables take clk itself, so that they are up before the delay at every corner.
xen_a clk run_a vss vss vvdd vvdd en_a sky130_fd_sc_hd__and2_2
xen_b clk run_b vss vss vvdd vvdd en_b sky130_fd_sc_hd__and2b_2

* PHASE DRIVERS
xph_a en_a ck_a clamp ph_a vvdd vdd vss mrf_wldrv
xph_b en_b ck_b clamp ph_b vvdd vdd vss mrf_wldrv

* PRECHARGE
* A copy of the phase driver on its own line, so precharge ends with the phase, after the
* selects have settled (a falling wwl_n kicks the stack nodes of the cells) and a wordline
* driver delay before any wordline opens.
xpch_a en_a ck_a clamp pch_a_n vvdd vdd vss mrf_wldrv
xpch_b en_b ck_b clamp pch_b_n vvdd vdd vss mrf_wldrv

* LATCH RESET
* A pulse from the enable to the phase, or held while run and rel are both low. The pulse
* ends as the bitlines start to fall, which the set-dominant latch tolerates. Ending it at
* the replica edge instead left port B a pulse too short to pass at ss.
xsleep run rel vss vss vvdd vvdd asleep sky130_fd_sc_hd__nor2_1
xpulse_a ph_a en_a vss vss vvdd vvdd pulse_a sky130_fd_sc_hd__and2b_1
xpulse_b ph_b en_b vss vss vvdd vvdd pulse_b sky130_fd_sc_hd__and2b_1
xrstor_a pulse_a asleep vss vss vvdd vvdd rst_a_in sky130_fd_sc_hd__or2_2
xrstor_b pulse_b asleep vss vss vvdd vvdd rst_b_in sky130_fd_sc_hd__or2_2
xrst_a rst_a_in rst_a rst_a_spare vvdd vss mrf_wdrv
xrst_b rst_b_in rst_b rst_b_spare vvdd vss mrf_wdrv
.ends
