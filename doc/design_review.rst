Design review
=============

The plan was reviewed twice by reading, before design work, by reviewers who had no part in it. They worked
concrete cases through it and recomputed its budgets. The estimates below are theirs and are not measurements.
Each case that held for the plan is listed with the fix that was made and the test or run that covers it. Where
that test is not built yet, the case stands on signoff/pending.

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

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A stored 1 read through port A in the phase that starts at the edge sampling sleep high clears about
       3 ns later, because every latch was held in reset while run is low. Pins promise rd until 5 ns.
     - high
     - The latch reset is held only while run and rel are both low, and the reset pulse is gated by run.
     - sleep bench: both ports read a stored 1 just before sleep and rd is checked 4.8 ns after the edge
       (hold_errors, project row ``sleep_hold``).
   * - 12
     - A sleep pulse sampled high at 0 ns and low at 5 ns finished the entry before waking, so the first read
       came 27 ns after the wake request, and a write issued 15 ns after it was dropped.
     - high
     - If sleep is sampled low before the last entry step, the entry is abandoned and the wake-up starts at
       that edge with the header segments still on.
     - one-cycle and two-cycle sleep pulses in the sequencer bench, which is not built yet.
   * - 13
     - The whole array never runs under mismatch, so a column whose driver mismatch eats the 100 ps select
       margin can latch a false 1.
     - medium
     - Mismatch runs of the pattern as a make target, and a few mismatch seeds of wtr and droop in CI.
     - not built yet.
   * - 14
     - An AND clock gate can cut a short pulse into the sequencer clock when sleep falls while clk is high, and
       an OR gate gives a short low pulse if sleep may change late in the cycle.
     - medium
     - The gate is an OR that holds the clock high in sleep, and sleep changes only while clk is high.
     - the sequencer RTL and the pin table. The flow's clock-gating check is not built yet.
