Sequencer flow notes
====================

The sequencer ``mrf_seq`` goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
``$FLOW_HOME``, platform sky130hd) unchanged. The project holds only the configuration
(``flow/config.mk``), the constraints (``flow/mrf_seq.sdc``), the run script (``flow/run.sh``) and
the report it runs on the routed design (``flow/report.tcl``). The script runs the flow in the bench's
run folder, times the routed netlist with its extracted parasitics at the slow and fast corners,
checks what the clk pin drives, and writes the routed cell list. It is the ``flow`` bench of
``signoff/mrf.toml``, run once with no analog corner, and ``make flow`` runs it through
``signoff sim``.

The routed cell list is committed as ``flow/mrf_seq_cells.txt``, and the bench fails when a new run
gives a different list. ``make flow-cells`` reruns the flow and rewrites the list, which is then
committed with the change that moved it. The sleep figure reads the list (below).

Configuration
-------------

=====================  ====================================  =========================================
Setting                Value                                 Reason
=====================  ====================================  =========================================
CORNERS                slow fast
SLOW_LIB_FILES         ss_n40C_1v60                          the slowest view in the supply range; the
                                                             kit has no ss view at 1.7 V
FAST_LIB_FILES         ff_n40C_1v95                          the fastest view
DIE_AREA, CORE_AREA    50 x 50 um, core 40 x 40 um           room for one met4 and one met5 strap
PLACE_DENSITY          0.4
DONT_BUFFER_PORTS      1                                     kit buffers already sit at every pin in
                                                             ``mrf_ctrl``
CTS_ARGS               ``-clk_nets clk``                     no clock buffer (below)
SETUP/HOLD margin      0.1 ns each
NUM_CORES, OR_SEED     2, 1                                  the same result on any machine
=====================  ====================================  =========================================

Constraints
-----------

====================  ===========================================  ===================================
Item                  Value                                        Reason
====================  ===========================================  ===================================
clk                   5.0 ns, uncertainty 0.1 ns                   200 MHz
Derate                0.95 early, 1.05 late, cells and nets
Inputs                driven by a buf_4                            the kit buffers of ``mrf_ctrl``
sleep                 0.1 to 2.0 ns after the rising edge          changes only while clk is high
rst_n                 0.1 to 2.0 ns after the rising edge          release timed by recovery and
                                                                   removal at both edges
Outputs               5 fF, due at the next rising edge
run                   also due at the next falling edge            each run latch closes at the next
                                                                   clock edge
OR gate's hold input  hold multicycle of -1                        OpenSTA's gating hold (below)
====================  ===========================================  ===================================

The pin table's rule for sleep is a whole high phase. The window ends 0.5 ns before the falling edge
so that the AND gate of ``hold`` and the OR gate meet their gating setup, and it starts 0.1 ns after
the rising edge so that the gating hold holds. rst_n is asserted asynchronously and its release
keeps the same window, which lets the flow repair removal at the rising edge and recovery at the
falling edge of ``run_arm``.

run rises at the falling edge and must reach the phase A run latch (a dlxtn on ``clk_e``, the clock
through a buf_1) before the rising edge, and it falls at the rising edge and must reach the phase B
latch before the falling edge. We take the buf_4 on run and the buf_1 on clk_e to cancel, so run is
due at the sequencer's pin at the clock edge itself.

Clock pin
---------

The clk pin drives pin A of one OR2 (``gclk = clk | hold``) and nothing else, because a buffer ahead
of it would keep toggling in sleep. The tree builder is given clk as its only root, finds that its
one sink is the OR gate, and builds no tree, so the OR gate drives the ten flip-flops on gclk itself.
The report fails unless the routed clk net has exactly one
load, an input of an or2 cell, and prints ``clk_loads``. With a clkbuf_1 added on clk in a scratch
copy of the routed design, the report printed ``clk_loads = 2`` and failed.

Results
-------

From the ``flow`` bench in the CI run recorded in the README (``signoff run signoff/mrf.toml``,
after the sequencer's STOP step was changed to raise rel), the routed netlist with its extracted
parasitics and the kit's Liberty at each corner:

=====================  ========  ===================================================
Figure                 Value     Note
=====================  ========  ===================================================
route_violations       0
clk_loads              1         pin A of an or2_2
slow_setup_ns          0.100
slow_hold_ns           0.209
fast_setup_ns          0.314
fast_hold_ns           0.053
gate_setup_ns          0.100     sleep through the AND gate, against the falling edge
gate_hold_ns           0.066     the same, against the rising edge
=====================  ========  ===================================================

The setup and hold figures of each corner include the gating, recovery and removal checks and the
output ports. The stock flow took 3.2 CPU minutes of that run (174.5 s user, 15.7 s system). Before
the STOP change, ``make flow`` gave a worst slow setup of 0.058 ns (sleep through a hold-repair
delay into rel's D) in 2.8 CPU minutes, and three more runs gave the same figures and cell list.

The routed sequencer has 43 cells: ten flip-flops, the OR2 at the clock root, three dlygate4sd3
added by hold repair, two buf_4 ahead of output pins and 27 gates of logic.

Sleep share
-----------

``benches/seq_share.py`` adds the sequencer's share to the whole-macro sleep current, because the
sequencer runs in d_cosim and draws nothing there. It reads the cell list, sums the Liberty leakage of
every cell at the kit corner nearest the bench's corner, and adds the internal energy of the OR gate's
clock input, which alone still toggles in sleep, at 200 MHz. It fails on a missing or unreadable list.
The share was taken before from a Yosys synthesis of its own.

==============================  ==========  ==========  ==========
``seq_ua`` (Liberty)            tt          ss          ff
==============================  ==========  ==========  ==========
Yosys synthesis, 33 cells       0.0063      0.0049      0.269
routed netlist, 46 cells        0.0063      0.0055      0.303
routed, after the STOP change   0.0063      0.0055      0.296
==============================  ==========  ==========  ==========

At ff (``sky130_fd_sc_hd__ff_100C_1v95``) the 43 routed cells leak 287.6 nA and the clock input takes
8.4 nA, within the 0.5 uA share. The figures come from ``python3 benches/seq_share.py`` with
SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set to each corner, and the sleep bench of the same CI
run adds the same figures.

Failures met
------------

run short of its half cycle
   With the stock clock tree on gclk (three buffers in two levels) the path from the falling edge
   through ``run_arm`` and the AND gate to run failed at the slow corner, by 0.16 ns with clkbuf_8
   and by 0.17 ns with clkbuf_4. The OR2's
   falling output alone takes 0.8 ns there, and the buffers added 0.6 ns more. We dropped the tree,
   and with no buffer behind the OR gate run meets its edge with 0.24 ns. We do not count this as a
   fault of the RTL, but the margin is small, and a larger sequencer would need its tree back and
   run launched earlier.

Gating hold timed a period off
   OpenSTA checks the hold of the OR gate's other input against the rising edge one period before
   the edge that ends the low phase. The check passed with 4.46 ns when sleep was constrained to
   change 0.5 ns before the rising edge, which would cut a gclk pulse short. ``set_multicycle_path
   -hold -end -1`` through that input moves the check onto the right edge, and the same scratch
   constraint then failed by 0.54 ns, as it should. With ``-to`` instead of ``-through`` the
   exception also took effect, but every stage warned that the pin was not a valid endpoint.

Report crashed on path ends
   Path ends from ``find_timing_paths`` are freed at the next search, so collecting them over both
   corners before reading their slack crashed OpenROAD. Each slack is now read right after its
   search.

Antenna count written twice
   The router's metrics hold the antenna count after repair and again at the end, so a check for
   exactly one entry failed. The report takes the last entry and fails when there is none.

Open points
-----------

* The slow corner is the kit's 1.60 V view, 0.1 V below the macro's lowest supply, so the setup
  figures are pessimistic. No ss view at 1.7 V exists to check how far.
* The sleep window (0.1 to 2.0 ns after the rising edge) is narrower than the pin table's rule. The
  datasheet gives the window.
* run's due time at the pin assumes the two kit buffers ahead of the run latches cancel. No
  transistor bench checks that edge at ss.
* The flow's GDS is not checked by DRC or LVS here. The stock ``make lvs`` fails as installed.
