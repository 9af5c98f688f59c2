.subckt mrf_phase clk run rel clamp ph_a ph_b pch_a_n pch_b_n rst_a rst_b vvdd vdd vss

* CLOCK INPUT
* clk_e is the early clock, used for the run latches and to end each phase
xclkbuf clk vss vss vvdd vvdd clk_e sky130_fd_sc_hd__buf_1

* REPLICAS OF THE INPUT PATH
* The same input stage and write driver as a row's data, into a dummy pair equal to wd and
* wd_n, so the phase edges track the data across corners. Each phase is taken from a q_n
* output, the slower of the pair like wd_n and wwl_n. Port A's replica starts from the
* early clock, which adds one gate of margin.
* Each replica is gated by its own run latch, so neither toggles while the phases are off.
* Ungated, the pair drew 2.2 to 4.4 mA at every clk edge with run low, through the wake
* steps and after entry. The gates keep every phase edge 10 to 26 ps later than before.
xrepin_a clk_e run_a vss vss vvdd vvdd rep_a_in sky130_fd_sc_hd__nand2_1
xrepin_b clk run_b vss vss vvdd vvdd rep_b_in sky130_fd_sc_hd__and2_2
xrep_a rep_a_in rep_a_spare ck_a vvdd vss mrf_wdrv
xrep_b rep_b_in rep_b_spare ck_b vvdd vss mrf_wdrv
* wiring as a row's wd and wd_n across 16 drawn columns (3.08 and 2.36 fF a column for port A,
* 3.48 and 2.55 fF for port B, from the extraction of mrf_halfcol)
cwire_rep_a rep_a_spare vss 49.3f
cwire_rep_a_n ck_a vss 37.8f
cwire_rep_b rep_b_spare vss 55.7f
cwire_rep_b_n ck_b vss 40.8f
* per cell: the bypass data gate on wd, a write access source on wd and on wd_n
xgate_a vss rep_a_spare vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=16 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xaccess_a rep_a_spare vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=16 ad=0.1218 as=0 pd=1.42 ps=0
xaccess_a_n ck_a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=16 ad=0.1218 as=0 pd=1.42 ps=0
xgate_b vss rep_b_spare vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=16 ad=0.0798 as=0.0578 pd=0.84 ps=0.21
xaccess_b rep_b_spare vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=16 ad=0.1218 as=0 pd=1.42 ps=0
xaccess_b_n ck_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=16 ad=0.1218 as=0 pd=1.42 ps=0

* RUN LATCHES
* Each is transparent while its own phase is off, so run adds or drops whole phases.
xrun_a run clk_e vss vss vvdd vvdd run_a sky130_fd_sc_hd__dlxtn_1
xrun_b run clk_e vss vss vvdd vvdd run_b sky130_fd_sc_hd__dlxtp_1

* PHASE ENABLES
* A phase rises with the replica and falls with the early clock, so the phases never overlap.
xen_a clk_e run_a vss vss vvdd vvdd en_a sky130_fd_sc_hd__and2_1
xen_b clk_e run_b vss vss vvdd vvdd en_b sky130_fd_sc_hd__and2b_1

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
