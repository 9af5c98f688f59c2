Design review
=============

The plan was reviewed by reading, before design work, by reviewers who had no part in it. They worked concrete
cases through it and recomputed its budgets. The first whole-macro build and the revised plan were reviewed the
same way, with a few benches rerun. Estimates in the tables are the reviewers' and are not measurements. Each
case is listed with the fix that was made and the test or run that covers it. Where that test is not built yet,
the case stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Port B clears a column whose row 5 holds the 1 while it reads all rows. wwl_b_n led rwl_b by only
       20 to 85 ps at ff, so the Q branch discharged the bitline and the set-dominant latch kept a false 1.
     - high
     - wwl_n is the unphased complement of the column write enable, driven by mrf_wdrv and settled before the
       phase opens. Only wwl is phased.
     - pattern cycle 16 clears a stored 1 while reading all rows, in both ports, at every corner.
       setup_margin_ps is held to at least 100 ps at ss and ff (project row ``setup_margin``).
   * - 2
     - Sleep sampled in a cycle with a port A write. run and clamp changed while ph_a was opening, so the write
       wordline got a runt pulse and a half-written column was retained. At wake, clamp released after run made
       16 wordline drivers fight their clamps.
     - high
     - run enters each phase through a latch transparent while that phase is low. clamp rises one cycle after
       run falls and is released one cycle before run rises.
     - sleep bench: sleep is requested during a port A column write and that column is read back after the
       wake-up (``sleep_retention``), and the inrush of each wake step is printed.
   * - 3
     - Asleep at ff with clk running, each sequencer flip-flop takes about 49 fJ of clock energy a cycle, 30 to
       50 uA in all, and co-simulated logic draws none.
     - high
     - The sequencer clock is held at its root by one OR gate. The sleep figure adds the sequencer's leakage
       and clock gate energy from the kit's Liberty at the same corner.
     - sleep bench, seq_ua printed beside idd_ua.
   * - 4
     - Wake at ff with 20 pF on vvdd and a 6 mA first segment drew 15 to 27 mA in the second step.
     - high
     - vvdd carries at most 10 pF, segment 0 saturates at 4.5 mA or less at ff, later segments have slow gate
       edges.
     - sleep bench, inrush0_ma to inrush2_ma at every corner, and the hdr bench.
   * - 5
     - Same-phase write-to-read at ss added up to 1.85 to 2.2 ns before extraction.
     - high
     - The phase delay is a replica of the input path. rel is merged into the latch output gate. The budget is
       restated from wd at the pin, 1.5 ns.
     - wtr bench at ss (``write_to_read``), setup_margin_ps at ss and ff.
   * - 6
     - A whole-row write of a 1 sags wd_a toward 1 V and adds 0.2 to 0.35 ns to write-to-read.
     - medium
     - mrf_wdrv is sized so that wd stays within 10 % of vvdd while a whole row is written.
     - wtr bench writes the other 15 cells of the row in the same phase. The pattern writes whole rows.
   * - 7
     - A 1 written into a row that is not read connects that cell's bypass branch to the bitline, a dip of 100
       to 230 mV at ff.
     - medium
     - The stack's internal nodes are kept small and the latch trip point includes the dip.
     - droop bench, dip_write_mv held to 150 mV at ff (project row ``write_dip``). The pattern writes a 1 into a
       row that is not read at every corner.
   * - 8
     - The planted fault F1 only delayed a written 1, so write-to-read still passed.
     - medium
     - The wtr bench also reads a stored 1 with that row's write data at 0, clears it and reads the 0.
     - fault F1 fails ``column_function``.
   * - 9
     - Five corners, a stretch run and separate wake runs made 11 to 16 whole-macro transients, over the time
       budget of CI. A sleep current read before floating nets settle is no steady state.
     - medium
     - Wake figures fold into the sleep bench. KLU and one thread. vvdd is actively discharged in sleep.
     - CPU time of each whole-macro bench in the design notes. The sleep bench prints the current in two
       windows (idd_early_ua, idd_ua) and their difference.
   * - 10
     - A whole-macro run costs about 10 CPU-s per simulated ns and 5 GB, so eight parallel runs exhaust the
       machine.
     - high
     - Three corners in CI, the other crossings in a make target, at most 24 pattern cycles, ``signoff run -j``
       set from memory.
     - CI log and the design notes.

Review of the first build
-------------------------

The first whole-macro build was read (netlists, benches, notes), and a few of its benches were rerun
along with small leakage decks of one latch, one cell and single devices at ff 1.9 V 105 C.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Asleep at ff 1.9 V 105 C, each ``mrf_latch`` drew 162 nA from vdd through the svt pfet of its
       output stage, which holds 1.9 V while rd is low. The 32 latches gave 5.2 uA of the 6.79 uA that
       the sleep bench showed, against the 4 uA limit.
     - high
     - Every pfet of the latch on vdd is hvt, and the output pfet is widened from 1.68 to 2.5 um to
       keep rd's edge.
     - sleep bench at ff (``sleep_current``), wtr at ss after the change (1.330 ns against 1.322 ns).
   * - 12
     - The sleep bench read the current 20 to 30 ns into sleep. At ff it still fell by 19 % between its
       two windows, and at ss -40 C it read 1.59 uA, where leakage is negligible, so the figure held
       displacement current of nodes still settling.
     - high
     - The current at ss was the decay of the wordline drivers' high nodes, which follow the
       collapsing vvdd only to a threshold above it and then discharge by subthreshold conduction,
       through junctions facing wells on vdd, as 1/t. The bench stops clk half a cycle after dis
       rises, holds it for 500 ns of sleep, runs it again for four cycles and reads the last whole
       cycle before the one in which sleep falls. The wells stay on vdd (see finding 19).
     - sleep bench: ``settle_pct`` at every corner (project row ``sleep_settled``, at most 5 %),
       and the settled current broken down by block at ff in the integration notes.
   * - 13
     - The wake peak was 9.83 mA at tt and 9.87 mA at ff against 10 mA, with no room for mismatch,
       extraction or the fast-cold crossing.
     - medium
     - The phase replicas are gated by the run latches (finding 21). Segment 1 is 100 um on a
       slower gate, and the header bench loads vvdd with 10 pF.
     - sleep bench: every wake step at most 8.5 mA at tt, ss and ff (project row
       ``wake_step_inrush``), with the header's and the periphery's share of each step in the
       integration notes; ``make crossings`` at ff 1.9 V -40 C.
   * - 14
     - The pattern at ss dropped vvdd by 101 mV (127 mV at ff) in phases that write all 16 columns,
       against the project's 85 mV.
     - medium
     - Segments 2 and 3 are 1,350 um each on fingers that share their diffusions, so vvdd sees the
       junctions of the first cut's 675 um. They open on a charged vvdd, so their width adds little
       inrush, and the header with its drivers draws 10.3 nA of the settled sleep current at ff.
     - pattern bench at ss (``vvdd_drop``).
   * - 15
     - The wtr bench took vvdd from an ideal source, so its write-to-read left out the header's drop of
       over 100 mV.
     - medium
     - vvdd of the wtr bench comes through a sixteenth of ``mrf_hdr`` (every segment and the
       decoupling), every segment on.
     - wtr at ss through ``signoff/mrf.toml`` and on the extracted half column through
       ``signoff/halfcol.toml``.
   * - 16
     - CI took 57 minutes on 8 cores and 168 CPU minutes. CI is stopped at 120 minutes and a later
       machine may have 2 cores, while the layout, mismatch, model and flow benches were still to come.
     - high
     - A cap on the CPU time of CI's simulations, set in finding 17.
     - CPU time of every CI run in the integration notes.

Review of the revised plan
--------------------------

The revised plan and the netlists were read, and cases were worked by hand, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The first cut ran at 16 to 22 CPU-s per simulated ns, not 10. The seven whole-macro runs that the
       locked rows name already cost about 168 CPU minutes.
     - high
     - CI's simulations take at most 180 CPU minutes in all, each whole-macro run at most 35 at ss.
       The pattern and sleep benches start with ``uic`` and set their cells, latches and
       bitlines by ``.ic``, which saved the operating point of about 5 CPU minutes a run. The
       sleep bench waits out its settling with clk stopped.
     - CPU time of every CI run in the integration notes.
   * - 18
     - The model's write-to-read was to take the wtr deck's own figure as its parameter, so its 15 %
       agreement with that deck would hold for any netlist, and a planted slow latch would pass.
     - high
     - The model's write-to-read is the sum of separately characterised stages (write driver into a
       row, wordline driver, phase replica, one read stack against the keeper, latch into 10 fF),
       compared with the whole-column wtr deck.
     - model bench (``model_agreement`` at tt, project rows ``model_write_to_read`` and
       ``model_bitline_stage`` at ss). Fault F2 (the keeper at minimum length) moves the model's
       write-to-read at ss only from 1.56 to 1.73 ns, under its 2.0 ns row, which stays listed as a
       miss; the same patch takes the bitline stage from 0.273 to 0.366 ns, over its 0.35 ns share,
       and fails ``model_bitline_stage``.
   * - 19
     - The sleep current at ss -40 C read 1.59 uA, where leakage is negligible. After the latch fix the
       ff floor is about 0.4 uA, so this current decides both the limit and the stretch row.
     - medium
     - Each block's current from vdd was measured on its own source: 90 % came through the wells
       of the wordline drivers, the tail of finding 12. With those pfet bodies on vvdd the tail was
       gone, but vvdd then charges their wells at wake and the largest wake step rose from 7.29 to
       7.63 mA at ff. The bodies stay on vdd, since the sleep current is a tenth of its limit and
       the inrush is the tighter row, and the bench reads the current once the tail has decayed.
     - sleep bench at ss, tt and ff (``sleep_current`` at ff, stretch ``sleep_current_2ua``,
       ``sleep_settled``), per-block breakdown in the integration notes.
   * - 20
     - A clock buffer that the flow's clock tree puts between the clk pin and the root OR gate keeps
       toggling in sleep, about 4.6 uA for 12 fF at 200 MHz and 1.9 V.
     - high
     - The clock tree is built on the gated clock only, the flow script fails when the clk pin drives
       anything but the OR gate, and the sleep figure takes the sequencer's cells from the routed
       netlist.
     - flow bench: the routed clk net must have exactly one load, an or2 input (project row
       ``flow_clk_loads``; a clkbuf_1 added on clk in a scratch copy gave 2 and failed). The sleep
       bench's sequencer share reads the routed cell list, which the flow bench keeps current.
   * - 21
     - The wake peak at ff was mostly periphery current. The phase replicas and the clock buffer toggle
       with clk once vvdd is up, whether run is high or not.
     - medium
     - The replicas' inputs are gated by the run latches (a NAND and an AND of the clock with
       run), so with run low they no longer toggle. The clock input is one buf_1 in place of a
       buf_2 and an inverter. With run low and vvdd up, the replicas drew 0.11 to 0.35 mA at a
       clk edge instead of 2.2 to 4.4 mA.
     - sleep bench: header and periphery share of each wake step (integration notes), and
       ``wake_step_inrush``.

Review of the sequencing
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A stored 1 read through port A in the phase that starts at the edge sampling sleep high clears about
       3 ns later, because every latch was held in reset while run is low. Pins promise rd until 5 ns.
     - high
     - The latch reset is held only while run and rel are both low, and the reset pulse is gated by run.
     - sleep bench: both ports read a stored 1 just before sleep and rd is checked 4.8 ns after the edge
       (hold_errors, project row ``sleep_hold``).
   * - 23
     - A sleep pulse sampled high at 0 ns and low at 5 ns finished the entry before waking, so the first read
       came 27 ns after the wake request, and a write issued 15 ns after it was dropped.
     - high
     - If sleep is sampled low before the last entry step, the entry is abandoned and the wake-up starts at
       that edge with the header segments still on.
     - sequencer bench (``sequencer_bench``): one- and two-cycle sleep pulses in every entry and wake
       step, and 346 random sleep requests (208 of one or two cycles) among 100,000 cycles of traffic.
       Fault F4 (segments 2 and 3 one step late, so run rises before they conduct) fails it.
   * - 24
     - The whole array never runs under mismatch, so a column whose driver mismatch eats the 100 ps select
       margin can latch a false 1.
     - medium
     - Mismatch runs of the pattern as a make target, and a few mismatch seeds of wtr and droop in CI.
     - ``make mismatch`` (the pattern, two seeds at ss and two at ff, results in the corner notes) and
       the project rows ``write_to_read_mismatch``, ``column_function_mismatch``,
       ``bitline_droop_mismatch`` and ``write_dip_mismatch`` (three seeds each).
   * - 25
     - An AND clock gate can cut a short pulse into the sequencer clock when sleep falls while clk is high, and
       an OR gate gives a short low pulse if sleep may change late in the cycle.
     - medium
     - The gate is an OR that holds the clock high in sleep, and sleep changes only while clk is high.
     - flow bench: clock-gating setup and hold at the OR gate at both corners (project rows
       ``flow_gate_setup`` and ``flow_gate_hold``), with sleep constrained to change 0.1 to 2.0 ns
       after the rising edge. A scratch constraint with sleep 0.5 ns before the rising edge failed
       the gating hold by 0.54 ns.

Review of the model, the sequencer bench and the flow
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A sleep sampled high at the Wake 4 edge, the first access after a wake, sent the sequencer to
       STOP with rel still low. That phase A ran and its write landed, but its read never reached rd.
     - high
     - STOP raises rel as well, so the access is read out until CLAMPED. Coming from AWAKE, rel is
       high already, and the flip-flop count is unchanged.
     - sequencer bench, directed sleeps in every wake step (``sequencer_bench``).
   * - 27
     - The planted keeper of minimum length is not far too strong. The keeper fights only until the
       sense inverter flips, so the model's write-to-read at ss moves from 1.56 to 1.73 ns and
       stays under its 2.0 ns row.
     - medium
     - No change to the design. The model's bitline stage is held to its 0.35 ns share of the
       write-to-read budget at ss, which the fault exceeds (0.366 ns).
     - model bench (``model_bitline_stage``), fault F2 on both rows, the write-to-read entry listed
       as a miss in signoff/pending.
   * - 28
     - With the stock clock tree on gclk, run, launched at the falling edge, missed the rising edge
       by 0.16 to 0.17 ns at the slow corner: the OR gate's fall is 0.8 ns there and the buffers
       added 0.6 ns.
     - medium
     - The tree builder gets clk as its only net, finds the OR gate as its one sink and builds no
       tree, so the OR gate drives the ten flip-flops itself.
     - flow bench, setup at the slow corner (``flow_slow_setup``) and ``flow_clk_loads``.
   * - 29
     - OpenSTA timed the OR gate's gating hold one period off: a scratch constraint with sleep
       changing 0.5 ns before the rising edge still passed with 4.46 ns.
     - medium
     - A hold multicycle of -1 through the gate's other input. The same scratch case then failed by
       0.54 ns.
     - flow bench (``flow_gate_hold``).

Review of the drawn half column, the model and the logic
--------------------------------------------------------

The landed build was read as a whole and rerun in part (the half column's configuration, the
sleep bench at ff, the wtr deck with an earlier launch, the droop deck with its waveforms, small
decks of a stack against its keeper, the model's block decks with a lower vvdd, four mutants of
the sequencer, three abutted copies of the half column). Then the revised plan was read.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The wtr deck launched the write data 0.2 ns after the clock edge. rd is timed by the clock, so
       the figure fell one for one with a later launch. From a launch at 0.05 ns the extracted half
       column read 2.013 ns at ss.
     - high
     - The row is timed from data at the clock edge and ``clk_to_rd_ns`` is printed; cycle 6 keeps
       the latest launch for the setup margin. The phase and the latch were redesigned (write-to-read
       notes): 1.751 ns at ss in CI.
     - ``write_to_read`` and the project row ``write_to_read_ceiling`` (1.85 ns) in
       signoff/halfcol.toml, ``write_to_read`` in signoff/mrf.toml.
   * - 31
     - No bench loaded rd's route from the half column's bottom edge to the macro edge, about 11 fF.
     - medium
     - 11.2 fF per rd in ``mrf_col``, beside the deck's 10 fF of pin.
     - wtr at ss, pattern.
   * - 32
     - The droop deck read its minimum at the first point of its window, before precharge released,
       and clamped the figure at 0.
     - high
     - The window runs from the read wordlines at 90 % to the end of the phase, the signed fall and
       the overshoot are printed apart, a same-phase clear is added, and the deck is driven by the
       phase generator and row drivers, so the wordlines open as close to the data as in the macro.
     - droop at ff (``bitline_droop``, ``write_dip``, ``clear_dip`` and their mismatch rows).
   * - 33
     - The model's block decks took vvdd from ideal sources, so the model read about 10 % fast.
     - medium
     - Every block deck takes vvdd through the wtr deck's one-column share of the header, and the
       bitline stage comes from the drawn half column.
     - model bench at tt and ss, project row of 5 % agreement.
   * - 34
     - The model delayed both edges of the precharge, so no bitline could fall before the phase plus
       t_precharge.
     - medium
     - Only the restore is delayed, and the precharge turns off with the phase.
     - model bench; a test that the model's write-to-read does not move with t_precharge.
   * - 35
     - F2 (keeper at minimum length) failed only the model's bitline stage, by 16 ps, and nothing
       held the keeper where it acts.
     - medium
     - The stack bench holds one stack's current to at least 5 times the keeper's at ss and the
       keeper to at least 10 times the leakage of 16 off branches at ff. F2 has an entry on the
       first.
     - ``keeper_stack``, ``keeper_leakage``, fault ``f2_keeper_stack``.
   * - 36
     - Three samples of the wtr deck cannot show the worst of 512 stacks and 32 latches, about
       4 sigma out.
     - medium
     - 30 fixed-seed samples of one stack, its keeper and the latch at ss.
     - ``read_path_sigma`` (statistic sigma, at most 37 ps).
   * - 37
     - The schematic cell's junctions were smaller than the drawn cell's, so the undrawn half read
       45 ps faster, and bl_bot ran 9.6 um more than bl_top inside the latch.
     - low
     - The schematic takes the drawn junctions, and bl_top carries a matching run (1.74 against
       1.73 fF).
     - wtr reads of rows 3 and 11; extraction of mrf_halfcol.
   * - 38
     - Three half columns at their pitch gave 22 DRC markers at the seams: the implants stopped short
       of the edge.
     - medium
     - Implants to the cell edge.
     - drc of ``mrf_halfcol_x3``.
   * - 39
     - On a fresh machine ``make test`` stopped with "No module named pytest".
     - medium
     - ``.ci/setup`` installs what the project uses. ``.ci/sim`` (the pattern at tt) and ``.ci/run``
       (the tests) call it.
     - a clean clone with an empty HOME.
   * - 40
     - CI took 70 minutes against the 30-minute aim, and no document said so.
     - medium
     - The README states the miss, its cause and the CPU time of the runs.
     - CI log.
   * - 41
     - Stale figures in the datasheet and notes, no column saying model, schematic or extracted,
       and a settling row that neighbouring cycles can pass on a slow tail.
     - low
     - Figures corrected, a source column in both result tables, and the settling row described as
       what it shows.
     - documents.
   * - 42
     - The revised plan put the wordlines at 0.85 ns at ss, which leaves 0 to 55 ps of setup at ff
       with a replica of gates.
     - high
     - Budget of wordlines by 1.0 ns, bitline by 1.35 and rd by 1.75 at ss. The phase waits on an
       RC whose delay holds across corners: wordlines at 1.04 ns at ss with 166 ps of setup at ff
       in the wtr deck.
     - wtr at ss, ``setup_margin`` at ss and ff.
   * - 43
     - The revised plan added mean plus 4 sigma of the stage to a nominal that already held it, and
       the sign-off command has no 4 sigma statistic.
     - high
     - A sigma row at (2.0 - 1.85) / 4 = 37 ps.
     - ``read_path_sigma``.
   * - 44
     - A build check of three abutted columns would judge what the sign-off command judges.
     - high
     - The three-column array is listed as a cell with its own schematic.
     - drc and lvs of ``mrf_halfcol_x3``.
   * - 45
     - Once the drivers are drawn, one device per finger would lift a whole-macro run to about
       11,600 instances and 9.6 GB.
     - high
     - The simulated netlist of a drawn driver will merge its fingers back into m. Nothing is drawn
       beyond the half column yet.
     - not built yet.
   * - 46
     - The F2 entry on the model's write-to-read can never fail.
     - medium
     - None: a failing case stays in as a listed miss. F2 is caught by the bitline stage and the
       keeper row.
     - signoff/pending.
