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

The header (``mrf_hdr``) has 2,820 um of hvt pfet at L 0.18 um in four segments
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

Logic testbenches
-----------------

Two Icarus benches check the sequencer as logic. ``verif/mrf_seq_tb.sv`` runs ``mrf_seq``
inside the real-number model ``mrf_model`` at the model's default delays and compares it with a
reference of the step table and a reference of the array. ``verif/mrf_seq_reset_tb.sv`` runs
``mrf_seq`` alone. Both are command benches without corners (``seq`` and ``seqreset``), started
by ``verif/run.sh``, which fails when iverilog or vvp fails or when the row's figure is not the
last line printed. ``make seq`` runs both through ``signoff sim``.

Port A inputs change 0.2 ns after the rising edge and port B inputs 0.2 ns after the falling
edge. sleep changes only 0.2 ns after a rising edge, and clk has a 5 ns period. The random
numbers come from a fixed xorshift seed, and the run length is a count of cycles. The bench
first runs directed cases: a full entry and wake, sleep pulses of one to three cycles from the
awake state, a sleep of one or two cycles at each wake step, and rst_n falling in the middle of
each entry and wake step at an odd time. Then come 100,000 cycles of random scheduler traffic.
Each write carries one set row or none, as the scheduler guarantees. Sleep requests of 1 to 42
cycles are mixed in at random, with eight resets at odd times. The traffic never stops, so the
enables are also present while run is low.

Each check counts its own failures, and ``failures`` is their sum.

=====================  ==========================================================
Figure                 Failure counted
=====================  ==========================================================
order_failures         an output differs from the step table at a half cycle, or
                       changes away from a clock edge
stagger_failures       segment 1 opens less than a cycle after segment 0, segments 2
                       and 3 apart or less than a cycle after segment 1, segments
                       closing apart, or run high with a segment off
clamp_failures         clamp rises less than a cycle after run falls, run rises less
                       than half a cycle after clamp falls, or a phase line rises
                       less than a cycle after clamp falls or while it is high
precharge_failures     a half bitline not precharged as rel or run rises
hold_failures          rd wrong before rel falls after a sleep, or a phase running
                       after the phase A of the edge that samples sleep
wake_failures          ready not exactly 15 ns after the edge that samples sleep low,
                       or the first access after a wake read or written wrongly
pulse_failures         a sleep pulse of one to three cycles, or a sleep during a wake
                       step, that does not end awake 15 ns after the first edge that
                       samples sleep low, or trips any step check
reset_failures         the macro not asleep 50 ps after rst_n falls, or not awake
                       15 ns after the first edge that follows the release
read_failures          rd_a or rd_b against the reference at the end of its own phase
                       and of the other phase
array_failures         the model's cells against the reference
phase_failures         ph_a or ph_b against run as latched at the clock edge
clock_failures         a gclk pulse shorter than half a cycle, away from a reset
stuck_failures         ready low after four edges that sample sleep low
unknown_failures       X or Z on a sequencer output or on ready
=====================  ==========================================================

The reference of the sequencer is the step table with these transitions. A sleep sampled low
in Entry 0 or Entry 1 abandons the entry and starts Wake 0 at that edge, with the segments
that are already on left on. A sleep sampled high in Wake 0 or Wake 1 goes to Entry 1. A sleep
sampled high at the Wake 4 edge goes to Entry 0, so the phase A of that edge runs and is read
out until Entry 1. The reference of the array keeps the contents by row and marks as unknown
every cell that it cannot vouch for. These are every cell at power-up and the columns of a write
that was under way when rst_n fell, because in the macro the clamp may cut such a write short.
rd is not judged within 1 ns after rst_n falls, since rel reaches rd through the model's release
delay. A random reset 0.1 ns before an rd sample once counted a false read failure there.

The table releases clamp at Wake 2 and raises run half a cycle later, at the falling edge.
The run latches admit no phase before the next rising edge, so the wordline drivers see
clamp low for a whole cycle before the first phase. The bench checks that cycle against the
phase lines and the half cycle against run.

The reset test starts three copies of ``mrf_seq`` with every register unknown and clk
running. Two see rst_n fall at 3.37 ns and rise at 11.13 ns, one with sleep low and one with
sleep high. The third has rst_n low from time 0, so only the clock edges during reset clear it.
From the release on, every output change and every half cycle is sampled for X or Z. All
three copies then go through a wake, a full entry, a wake and a one-cycle pulse, and the run
stops without its figure if a copy never reaches ready.

The figures are from the real-number model and the RTL, not from transistors, run on this
machine with Icarus 13.0. ``seq`` and ``seqreset`` were run with ``signoff sim
signoff/mrf.toml seq`` (and ``seqreset``), which has no corner for them. F4 was run with
``verif/run.sh seq`` on a copy with the patch applied.

==============  ================  =======  ===========
Run             Figure            Value    CPU time
==============  ================  =======  ===========
seq             failures          0        136 s
seqreset        unknown_outputs   0        2.0 s
seq with F4     failures          546      521 s
==============  ================  =======  ===========

With F4 applied, order_failures read 362, stagger_failures 174 and pulse_failures 10, and
every other count stayed at 0.

The seq run covered 160 entries to the asleep state, 218 abandoned entries and 13 sleeps
sampled during a wake step, with 401,591 rd samples compared. Of its 346 random sleep requests,
208 lasted one or two cycles. Nearly all of its CPU time is spent in the model. The first run
took 429 s while the model updated its cells bit by bit at every wordline and data change;
with a whole row at a time it takes 136 s (``verif/run.sh seq``, the same counts). The F4 run
was timed before that change.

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

First access lost to a sleep at the wake edge
   The seq bench found that a sleep sampled high at the Wake 4 edge sent the sequencer to
   STOP with rel still low. The phase A of that edge runs, because run was high before the
   edge, and it is the first access after the wake. Its write landed but its read never
   reached rd, against the rule that rd holds the phase A under way until 5 ns after the
   edge that samples sleep. STOP now raises rel, which is high already when STOP follows
   AWAKE, so the access is read out until CLAMPED. The flip-flop count is unchanged, and the
   Liberty share at ff 1.9 V 105 C fell from 0.269 to 0.264 uA (``benches/seq_share.py``).
   The bench keeps the case among its directed sleeps in each wake step.

Open points
-----------

* The d_cosim output delay is a fixed 300 ps (the kit flip-flop's clock to
  output time at tt) at every corner.
* rst_n must be released between 0.1 and 2.0 ns after a rising edge of clk,
  the window in which the flow times its recovery and removal (sequencer flow
  notes, section "Constraints"). The seq bench releases it at least 0.5 ns
  away from a rising edge.
