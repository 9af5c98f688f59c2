Integration notes
=================

The levels above the cells (mrf_array, mrf_top) are written by ``netlist/generate.py`` and the
whole-macro stimulus by ``benches/generate.py`` from the reference model in
``benches/array_model.py``. The notes below record the design failures met while joining the blocks.

Supply lost on long subcircuit lines
------------------------------------

The first whole-macro deck left every cell and the header without vdd. ngspice reads a node name
that stands past about the hundredth node of an instance line, and that equals a parameter name, as
that parameter. ``vdd`` is the corner's supply parameter, so on the 110-node ``mrf_col`` lines and the
134-pin ``mrf_top`` line it became a new node ``{vdd}``, connected to nothing. A small deck with 99
nodes ahead of ``vdd`` showed it, with or without the HSPICE compatibility mode, and the same deck
with ``vdd`` first did not. The supplies now come first on every level with more than 100 ports
(mrf_col, mrf_array, mrf_top). Shorter subcircuits keep them last.

Model checking at load time
---------------------------

A plain ngspice run of the whole macro spent over ten CPU minutes before the transient started,
because ngspice checks the parameters of every model copy, and each kit transistor carries its own
copy of 48 bins. With ``set ng_nomodcheck``, which the sign-off command sets for its own runs, the same
deck loads in about 50 s. Own runs outside ``signoff`` must set it too.

Sequencer reset in co-simulation
--------------------------------

The co-simulated sequencer sees only input events. A reset held low from time zero is no event, so
the sequencer was never reset and its outputs were unknown once the clock ran. The decks start
``rst_n`` high and pull it low at 0.2 ns. Until then the sequencer's outputs are 0, which turns the
header on for the operating point, and the reset then turns it off before the first wake-up.

Sleep current
-------------

In sleep the header's segments are off and the discharge nfet holds vvdd at 0 V, so the current from
vdd is the leakage of what stays on vdd (the cells, the latches' output stages, the wells of the
wordline drivers, the header and its drivers, the sequencer's buffers) together with the sequencer
itself, which co-simulation cannot show, and the energy of what clk still drives. The sleep testbench
requests sleep during a port A column write, stops clk low half a cycle after dis rises, holds it
there for 100 cycles (500 ns) and runs it again for four cycles before the edge that samples sleep
low. ``idd_ua`` is the mean supply current over the last whole clock cycle before the one in which
sleep falls, plus the sequencer's share from the kit's Liberty (``benches/seq_share.py``).
``settle_pct`` compares that cycle with the one before it. The cycle in which sleep falls is left
out, because the breakpoints of that edge moved the integrated charge of the clock edges by about
3 nA. Each clk edge couples into the collapsed vvdd through the phase generator's input gates, and
from there through the header's junctions and the drivers' wells into vdd, as spikes of 3 to 5 uA
that carry no net charge. The same cycles read 2 to 5 nA lower with clk running than the last
cycles with it stopped, which we take as the resolution of the reading, not as a current.

Figures of ``signoff sim signoff/mrf.toml sleep --corner C`` (schematic):

=====================  ======  ======  ======  ===================================
Figure                 tt      ss      ff      Note
=====================  ======  ======  ======  ===================================
idd_ua                 0.072   0.066   0.36    limit 4, stretch 2 at ff
idd_transistors_ua     0.065   0.061   0.095
seq_ua                 0.006   0.005   0.27    Liberty estimate
settle_pct             1.1     1.0     0.6     at most 5 (project row)
errors                 0       0       0       bits lost over sleep and wake
hold_errors            0       0       0
wake_ns                16.2    16.6    16.0    limit 25
=====================  ======  ======  ======  ===================================

The settled current at ff, block by block, from a scratch copy of the netlists in which each block's
vdd pin was tied to its own net, fed from vdd through a 0 V source, with the sleep testbench at ff
(schematic). Each share is the mean current of its source over the same clock cycle as ``idd_ua``.
The product netlists have no such sources.

===============================================  ==========  ===========
Block                                            nA at ff    Budget
===============================================  ==========  ===========
256 cells                                        30.3        150
wells of the 64 row and column wordline drivers  44.1
header and its drivers                           10.3        50
sequencer's output buffers (``mrf_ctrl``)        4.3         100
wells of the phase generator's four drivers      2.9
output stages of the 32 latches                  2.6         100
all transistors                                  94.6
sequencer, Liberty estimate                      268.9       500
total (``idd_ua``)                               363.5       2,000
===============================================  ==========  ===========

Budgets are those of the sleep current in "Matrix register file architecture", section "Budgets".
The sequencer's share was ``benches/seq_share.py`` at ff (258.5 nA of leakage of the 33 cells of
its Yosys synthesis and 10.3 nA of clock energy at its OR2), not a simulation. It now takes the
43 cells of the routed netlist (``flow/mrf_seq_cells.txt``): 296 nA at ff, with 94 nA of
transistors and 390 nA in all (``signoff sim signoff/mrf.toml sleep --corner ff``, after the RC
phase generator and the latch with its output pfet on vvdd). The wordline drivers' share is still partly
the tail of their floating nodes (next section).

Sleep current not settled
-------------------------

The first whole-macro sleep runs gave 23 uA at tt and 24 uA at ff, falling by a factor of four
between the two windows of the bench. vvdd fell through the single 3 um discharge nfet with a time
constant of about 3.6 ns, and the junctions between vvdd and vdd drew their displacement current.
The discharge device got four fingers. The testbench then read 1.87 uA at tt, 1.59 uA at ss and
7.06 uA at ff, 20 to 30 ns into sleep, still falling by 19 % between its windows at ff. Of the ff
figure, 5.2 uA came from the svt output pfets of the latches, which are now hvt.

The rest was no leakage, since it was as large at ss -40 C as at ff. We ran the testbench for 165 ns
of sleep with each block on its own source (scratch copy as above, first-cut netlists). At ss,
about 90 % of the current came through the wells of the wordline drivers, and it fell as 1/t, from
1.77 uA 20 ns into sleep to 0.19 uA at 155 ns, with about the same size at ff. When vvdd collapses, the
nodes of ``mrf_wldrv`` that were high (the NAND output and the gate of the output stage) follow
vvdd only down to about a threshold voltage above it, 0.7 to 0.9 V at ss, and then decay by
subthreshold conduction, logarithmically in time. Their junctions and the output pfet's gate face
wells on vdd, so that decay draws its charge from vdd. Such a decay loses about the same voltage in
every decade of time, whatever the leakage, which is why ss and ff agreed.

The testbench now waits this out with clk stopped, so the time step grows to 5 ns, and reads the
current 500 ns into sleep with clk running again. At ss that reads 60.7 nA, of which 57.1 nA still
come through the wells of the wordline drivers (27.2 and 26.4 nA for the row and column drivers,
3.5 nA for the phase generator's) and 3.8 nA from the cells (same scratch copy, final netlists). With the
pfet bodies of all 68 wordline drivers on vvdd instead (scratch copy, ss), the tail was gone: 68 nA
instead of 1.20 uA 30 ns into sleep and 6 nA instead of 86 nA at 370 ns. That change is not in the
netlists (see "Open points").

Wake inrush
-----------

Segments 0 and 1 charge vvdd together with the periphery behind it, which takes far more charge than
the 3 pF assumed so far in the header testbench. Over the three wake steps the supply
delivered 32.2 pC at tt, 29.5 pC at ss and 37.7 pC at ff, of which the decoupling took 9.9, 10.5
and 9.2 pC. The rest went to the periphery: about 10 pF once its drivers wake near mid-supply (the
gates of their output stages, the precharged bitlines, and wd_n and wwl_n, which are high while
nothing is written), and 1.0 to 1.6 mA through the last step. So the second wake step, in which
segment 1 opens while vvdd passes mid-supply, draws the largest current. With segment 1 at 150 um on
a gate twice as fast it drew 10.0 mA at ff and 8.4 mA at ss. Segment 1 is now 100 um on a 0.5 um
pull-down, and the header testbench loads vvdd with 10 pF.

The phase replicas and the clock input no longer toggle while run is low. With run low and vvdd up,
the first cut's pair of replicas drew 2.2 to 4.4 mA at every clk edge (tt, ss, ff, scratch testbench
of ``mrf_phase`` alone with the array's loads on its lines, ideal supplies), the gated ones 0.11 to
0.35 mA. The phase edges moved 10 to 26 ps later, and the write-to-read delay at ss went from
1.330 to 1.354 ns (``signoff sim signoff/mrf.toml wtr --corner ss``, setup_ps 357.5, was 333).

The testbench splits each wake step into the header's own part, the current into its two MIM
plates, and the periphery's part, the rest of the supply current. ngspice reports the plates'
current (``@c...[i]``) through the sign-off command; its ``.probe`` adds current sources only to
instances at the top level of a deck, where the sleep testbench has just the macro. The plates'
charge over the wake equals their capacitance times the swing of vvdd (5.51 pF at tt, 6.16 pF at
ss with the high capacitor corner, 4.87 pF at ff with the low one, against 5.5 pF nominal), which
checks the reading. Each part's peak is its own maximum over the step.

Figures of ``signoff sim signoff/mrf.toml sleep --corner C`` (schematic), mA:

============  =========================  =========================  =========================
Step          tt total, header, perip.   ss total, header, perip.   ff total, header, perip.
============  =========================  =========================  =========================
0 (0-5 ns)    2.16, 1.49, 2.25           1.33, 0.93, 0.45           3.10, 2.05, 3.17
1 (5-10 ns)   7.01, 2.29, 4.73           5.57, 1.97, 5.13           7.29, 2.20, 5.08
2 (10-15 ns)  3.23, 0.29, 3.29           2.58, 0.90, 2.66           5.17, 0.34, 5.32
============  =========================  =========================  =========================

Every step is within the 8.5 mA of the project row ``wake_step_inrush``. The peak of the third step
at ff comes 0.4 ns after run rises, which ends the latches' reset, and lasts about 0.1 ns.

vvdd drop
---------

The pattern at ss dropped vvdd by 101 mV in the phases that write all 16 columns, against the
project's 85 mV. The header's resistance, not its decoupling, set the drop: in the header testbench
at ss the mean drop of 11.9 mV at 3.5 mA gives 3.4 ohm, and its 25 mA peaks of 0.2 ns dropped vvdd
by 77 mV, close to their 85 mV through that resistance. Segments 2 and 3 are now 1,350 um each on
fingers that share their diffusions, so vvdd sees the junctions of the first cut's 675 um. The pattern then drops vvdd by 65.5 mV at tt, 58.7 mV at ss and 73.4 mV
at ff (pattern testbench, schematic; ss run by hand on the deck that ``signoff sim`` wrote, tt and
ff through ``signoff sim``). The setup margin is 176 ps at tt, 286 ps at ss and 109 ps at ff (was
153, 252 and 105), and the active power at tt is 4.61 mW (was 4.57).

Whole-macro operating point
---------------------------

With the changed netlists, the transient operating point of the sleep testbench at ff fell into
dynamic gmin stepping and took about 14 CPU minutes, against about 5 with the first cut's netlists
(the wider header alone did the same). Initial conditions on the two run latches of the phase
generator avoided the gmin stepping but not the 5 minutes. The sleep testbench therefore starts with
``uic``: every node but the cells starts at 0 V, as in sleep, the sequencer's reset turns the header
off 0.3 ns later and vvdd collapses before the first edge. Cycle 0 writes every column, so no check
depends on the cells' initial values. The pattern testbench also starts with ``uic`` now: ngspice
applies each ``.ic`` in every iteration of the operating point by scanning a whole matrix row, which
cost 4.5 CPU minutes for its 512 storage nodes. Its cells start from their ``.ic`` and every other
node settles during the reset and the wake-up, 17.5 ns before the first access. On the schematic at
tt it gave the same figures as with the operating point (0 errors, 256 cells, 4.589 mW against
4.57, a drop of 114.2 mV and a setup margin of 153.6 ps) in 20.4 CPU minutes.

CPU time and memory of the whole-macro benches
----------------------------------------------

Each whole-macro run has about 7,200 kit transistors and held 5.4 GiB with the first cut's
netlists, so ``make signoff`` set ``-j`` from memory, four runs on this machine of 23.5 GiB. With
the extracted half column a run holds 5.6 GiB (5,840,000 kB resident). A sign-off run with
signoff's own default for ``-j``, beside two small wtr runs of ours, had five whole-macro runs
killed by the kernel's out-of-memory killer. ``make signoff`` now counts 6.3 GB a run and no more runs than cores, three
on this machine. The times below are wall times of
single-thread ngspice runs that had a core each, three at a time, in
``signoff run signoff/mrf.toml -j 3`` (schematic).

==========================  ======  ==========================================================
Run                         Time    Notes
==========================  ======  ==========================================================
pattern, tt                 30 min  110 ns, 18 pattern cycles after the reset and wake-up
pattern, ff                 30 min
pattern, ss                 41 min
sleep, tt and ff            21 min  87.5 ns, about 40 ns of it asleep with the clock running
sleep, ss                   25 min
==========================  ======  ==========================================================

The pattern was meant to cost about 20 CPU minutes a corner, and it costs 30 to 41. The whole run
of CI took 57 minutes with four runs at once (``.ci/run``, 168 CPU minutes) against the 35 minutes
planned. We tried three things:

- ``set xtrtol=7``. XSPICE devices make ngspice lower ``trtol`` to 1 for the whole circuit. Keeping
  the analog default made the tt pattern about a third faster (39 min against more than 46 min of
  wall time, two runs side by side on a shared machine, where the slower run was stopped).
- A transient step of 100 ps instead of 10 ps, which lifts the cap on the internal step in quiet
  parts of each phase. It cut the accepted time points by a factor of 3.7 on the first 25 ns but
  the run time by only 27 %, so most of the time is spent at the edges.
- Three runs at once instead of four. The 250 MHz run at ss only started after 52 minutes, so the
  whole run would have taken about 100 minutes; it was stopped there. Four runs need 21.6 GiB of the
  23.5 GiB, which leaves little room (one earlier attempt with five runs had ngspice killed), but
  CI now runs four at a time, with 1.5 GiB left free while four whole-macro runs were under way.

The sleep testbench was cut from 21 to 25 CPU minutes to 7.5 to 8.4. About five minutes of that is
the operating point (section "Whole-macro operating point"). The rest comes from the stopped clock,
which takes 500 ns of sleep in about 115 time points, and from one read cycle after the wake instead
of two. The pattern testbench then skipped its operating point in the same way (``uic``).

With the half column extracted, the time of each run was measured as the user CPU time of
``/usr/bin/time signoff sim signoff/mrf.toml BENCH --corner C``, two or three whole-macro runs at
once on the 8 cores of this machine. The lines marked first estimates ran before the wire loads
were taken from the extraction (layout notes, "Wire estimates below the drawn figures").

==========================  ========  =======================================================
Run                         CPU time  Notes
==========================  ========  =======================================================
pattern, ss                 29.4 min  first estimates
pattern, ff                 27.0 min  first estimates
pattern, ff                 22.7 min
sleep, ff                   9.8 min   first estimates
sleep, ss and tt            18.8 min  first estimates, 9.4 min each
sleep, ff and tt            16.5 min  8.3 min each
wtr, ss, four runs          9.2 min   nominal and three mismatch samples, 2.3 min each
wtr, tt and ff              4.3 min
signoff/halfcol.toml        3.0 min   the whole run: DRC, LVS, extraction, wtr at ss, faults
sleep, tt                   8.2 min   for the datasheet's wake-up curve (``make curves``)
model, tt                   2.4 min   block benches and the wtr deck, as the bench prints them
model, ss                   2.7 min   the same; each F2 run at ss costs as much
flow                        3.2 min   the stock flow alone, from its own ``/usr/bin/time``
seq                         2.3 min   ``verif/run.sh seq`` alone, 136 s
==========================  ========  =======================================================

Each whole-macro run stays within the 35 CPU minutes allowed, the pattern at ss with the most.
The CPU time of every CI run follows in section "CPU time of CI".

CPU time of CI
--------------

Each run of ``.ci/run`` prints the CPU time of its two sign-off runs (``make signoff`` wraps each
in ``/usr/bin/time``); the simulations are nearly all of it.

=====================================  ===========  ============  ============================
Run of CI                              mrf.toml     halfcol.toml  Notes
=====================================  ===========  ============  ============================
first whole-macro build                168 min                    57 min on 8 cores, -j 4
half column drawn, before the repairs  204.7 min    not reached   58 min, -j 4; inrush, setup
                                                                  margin and F1 failed
half column drawn, repairs made        140.7 min    2.5 min       65 min on 8 cores, -j 3; the
                                                                  verdicts OPEN and PASS
model, sequencer bench and flow        158.3 min    3.1 min       70 min on 8 cores, -j 3; the
                                                                  verdicts OPEN (F2's write-to-read
                                                                  miss) and PASS
=====================================  ===========  ============  ============================

Open points
-----------

* The pfets of ``mrf_wldrv`` keep their wells on vdd, and the wells of the 68 wordline drivers carry
  the tail of the sleep current. With their bodies on vvdd (scratch copy of the netlists, sleep
  testbench), the whole macro drew 47.8 nA from vdd at ff instead of 94.6 nA, the settling fell
  from 0.6 % to 0.02 %, and the largest wake step rose from 7.29 to 7.63 mA, because vvdd then also
  charges the wells. At ss the tail was gone in the same way (section "Sleep current not
  settled"). The ss current would then be a few nA, within the 2 to 5 nA resolution of the reading,
  so ``settle_pct`` at ss would need longer windows.
* The periphery takes about 10 pF of charge at wake, so vvdd carries 15 to 16 pF in all with the
  decoupling, not the 10 pF budgeted. The wake steps are sized for it, with the peaks in the table
  of section "Wake inrush".
* The sleep and pattern testbenches start with ``uic``. The half column is extracted with
  capacitance only, so ``.ic`` reaches every net of its cells. With resistance it would reach only
  one piece of each net. Both testbenches write every cell of every column in cycle 0, so only the
  cells' first nanoseconds would change.
* The wordline drivers' wells stay on vdd (first point), a choice for the inrush that was measured
  but not rerun on the extracted half column.

