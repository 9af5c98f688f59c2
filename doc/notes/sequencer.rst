Sequencer and header
====================

The sequencer (``mrf_seq``) is ten flip-flops on vdd, clocked through one OR2
gate (``gclk = clk | hold``, ``hold = dis & sleep``). ``dis`` doubles as segment
0's enable and as the asleep flag, segments 2 and 3 share one flip-flop, and the
four middle steps of entry and wake are told apart by a two-bit ``step``.
``run`` is the AND of a rising-edge and a falling-edge register, so it falls at
the edge that samples sleep and rises half a cycle before the first phase A.
In the transistor benches it runs in Icarus through d_cosim inside
``mrf_ctrl``, whose outputs reach the analog blocks through kit buffers on vdd.

The header (``mrf_hdr``) has 2,870 um of hvt pfet at L 0.18 um in four segments
(20, 100, 1,350 and 1,350 um), a discharge nfet of four 3 um fingers and 5.5 pF of
MIM decoupling. Segments 1 to 3 open through weak long-channel pull-downs. Segment 1's
gate falls below a tenth of vdd 1.9 to 2.8 ns after its enable, and those of segments 2
and 3 3.0 to 4.0 ns after theirs, before the first phase at 15 ns.

Results
-------

All figures are from the schematic. Header figures come from
``signoff sim signoff/mrf.toml hdr --corner C``, with the periphery stood for by 10 pF
on vvdd, the sequencer share from ``benches/seq_share.py`` with SIGNOFF_PROCESS,
SIGNOFF_VDD and SIGNOFF_TEMP set to the corner, on the cells of the routed netlist.

================  ======  ======  ======  ==============================
Figure            tt      ss      ff      Note
================  ======  ======  ======  ==============================
inrush_ma         7.69    6.21    7.12    limit 10
inrush0_ma        2.33    1.42    3.38
inrush1_ma        7.69    6.21    7.12
inrush2_ma        2.33    3.25    2.29
seg0_ma           2.47    1.50    3.58    at most 4.5 at ff
drop_mv           5.2     6.4     4.6     mean, 3.5 mA load
drop_peak_mv      37      42      34      25 mA, 0.2 ns at phase edges
vvdd_ready_v      1.80    1.70    1.90    15 ns after the wake edge
wake_g1_ns        7.59    7.47    8.21    gate of segment 1 at 10 % of vdd
wake_g2_ns        13.84   13.57   14.41   gate of segment 2 at 10 % of vdd
idd_off_ua        0.0013  0.0011  0.012   budget 0.05 at ff
seq_ua            0.0063  0.0055  0.30    budget 0.5 at ff, Liberty
================  ======  ======  ======  ==============================

The whole-macro figures of the wake are in the integration notes, section "Wake inrush".

Failures met
------------

Sequencer over its sleep budget
   The first version had fifteen flip-flops and Yosys merged ``dis & sleep``
   into an a21o with clk on B1. The Liberty estimate at ff 1.9 V 105 C was
   0.62 uA against 0.5 uA (0.38 leakage, 0.25 from the 2.5 fJ that B1 takes
   each cycle). The outputs now double as state (ten flip-flops), and ``hold``
   carries a keep attribute so that clk meets pin A of a plain OR2 (0.1 fJ a
   cycle). The share fell to 0.27 uA.

No reset in co-simulation
   ivlng sets the module's inputs to 0 before any process runs, so a rst_n
   that is low from time 0 gives no negedge. Unless a rising clk edge comes
   while rst_n is still low (the reset branch also runs at a clock edge), the
   state stays unknown and the output bridges sit at vdd/2. Until the first
   event d_cosim drives its outputs at 0, which turns the whole header on.
   A bench must start rst_n high and pull it low after time 0, or hold it low
   across a rising clk edge. The header bench does the former, so its
   operating point has vvdd at vdd and it waits for the discharge before the
   wake.

Segment order reversed
   The first co-simulated wake opened segment 3 first and drew 26 mA.
   ivlng hands a vector port over most significant bit first, so the d_cosim
   output list in ``mrf_ctrl`` names hdr_en_n from bit 3 down to bit 0.

Inrush at ss
   With segment 1 at 300 um the wake drew 10.6 mA at ss. Segment 0 is limited
   to 4.5 mA at ff, so it gives only 1.5 mA at ss and vvdd is near 0.75 V when
   segment 1 opens. Segment 1 was halved to 150 um with half the pull-down,
   which keeps the gate ramp rate and gives 6.8 mA. Segments 2 and 3 grew to
   675 um each to keep 1,520 um in all.

Second wake step over the inrush limit
   In the whole macro, segment 1 at 150 um on a 1 um pull-down drew 10.0 mA at ff and
   8.4 mA at ss in the second wake step, against 2.6 mA in this bench. The periphery
   behind vvdd takes about 10 pF of charge once its drivers wake near mid-supply, not the
   3 pF the bench stood in for it. Segment 1 is now 100 um on a 0.5 um pull-down, and the
   bench load is 10 pF, which puts this bench within 1 mA of the macro at ff and ss.

Peak load stuck high
   A PULSE source with zero pulse width stayed at its peak, so the bench load
   drew 20 mA instead of 3.5 mA and showed a 78 mV drop. The peaks now have a
   10 ps top.

Sleep current not settled
   At ff the header current between 110 and 120 ns read 90 nA against 10 nA
   between 120 and 130 ns, because the segment gates and vvdd still had tails.
   The bench now runs to 150 ns and prints ``idd_early_ua`` for the window
   before ``idd_off_ua``. The two agree within 5 % at tt and ff, and within
   11 % at ss, where both are below 1 nA.

Open points
-----------

* The d_cosim output delay is a fixed 300 ps (the kit flip-flop's clock to
  output time at tt) at every corner.
* rst_n must be released between 0.1 and 2.0 ns after a rising edge of clk,
  the window in which the flow times its recovery and removal (sequencer flow
  notes, section "Constraints").
