Column notes
============

The column is sixteen ``mrf_cell`` rows on two half bitlines per port. Each half bitline has its
own ``mrf_pch``, and one ``mrf_latch`` per port merges the two halves. The read stack of a cell
discharges the bitline for a stored 1 through the Q branch, or for a 1 being written in the same
phase through the bypass branch. The figures below come from the schematic.

Results
-------

===============  ================================================  ======  ============
Figure           Command                                           Corner  Value
===============  ================================================  ======  ============
dip_write_mv     ``signoff sim signoff/mrf.toml droop``            tt      86.5 mV
dip_write_mv     same                                              ss      80.9 mV
dip_write_mv     same                                              ff      74.7 mV
snm_mv           ``signoff sim ... snm --samples 0``               tt      711 mV
snm_mv           same                                              ss      665 mV
snm_mv           same                                              ff      677 mV
snm_mv, worst    ``snm --samples 30 --at vdd=1.7 --at temp=105``   tt      637 mV
===============  ================================================  ======  ============

These runs were made while the drivers and the phase generator were still changing. With the
final netlists, ``signoff run signoff/mrf.toml -j 3`` gave a dip of 75.1 mV at ff and a worst
hold margin of 624 mV over its 100 samples at tt, 1.7 V and 105 C. The droop testbench has
changed since (below).

The 30 mismatch samples at 1.7 V and 105 C spread from 637 to 680 mV (sigma 11 mV). The deck
writes the two butterfly curves, and ``benches/snm_post.py`` runs as the bench's post to find
the largest square in each lobe.

A small deck of one cell on a loaded half bitline, the latch and 14 fF on ``rd`` gives these
figures at ss 1.7 V -40 C. Lines are PWL sources with 80 ps edges behind 1 kOhm.

=====================================  =========
Step                                   Time
=====================================  =========
rwl to half bitline at vdd/2           0.22 ns
rwl to rd, stored 1                    0.54 ns
rwl to rd, written 1 through bypass    0.55 ns
wwl to q, write 1                      0.12 ns
wwl to q, write 0                      0.06 ns
rst to rd low                          0.33 ns
=====================================  =========

The latch trips at 0.83 V on the bitline at ss, 0.94 V at tt and 1.12 V at ff. Cell leakage with
every line at 0 V (sleep) is 0.13 nA at ff 105 C.

Droop testbench
---------------

``benches/droop.sp`` drives one column (the drawn half column and the schematic half below it)
the way the macro does. A 200 MHz clock pin feeds ``mrf_phase``, whose ``ph_a``, ``pch_a_n`` and
``rst_a`` carry the wire and the gates of the other 15 columns. Every row has its own
``mrf_wldrv`` on ``ph_a`` and its own ``mrf_wdrv`` for ``wd`` and ``wd_n``, and the column's
``wwl_a`` and ``wwl_a_n`` come from an ``mrf_wdrv`` and an ``mrf_wldrv`` as in the wtr testbench.
Pins sit behind 100 Ohm with 80 ps edges, and run, rel and clamp come through buffers. vvdd is
held by a source, because the testbench drives 16 whole rows, and a one-column share of the
header would carry sixteen times its real load.

Port A evaluates in three clock cycles, the first of them 0.5 ns after the start. Every pin changes
0.2 ns after its clock edge, the latest time that the pin table allows, because the falling
select then lands closest to the wordlines (below).

=====  ==========================================  ====================================
Cycle  Operation                                   Figure
=====  ==========================================  ====================================
1      clear of the column, whose row 5 holds a    ``dip_clear_mv``
       1, the cleared row alone read
2      all 16 rows read, no bit set                ``droop_mv``, ``overshoot_mv``
3      a 1 written into row 5, row 2 read          ``dip_write_mv``
=====  ==========================================  ====================================

Each window runs from the cycle's first read wordline at 90 % until precharge starts to return
after the falling clock edge, with ``pch_a_n`` 1 % below vdd. A later end would count the kick of
the precharge gate's falling edge, which takes both half bitlines about 30 mV down at ff before
the precharge pfets conduct. A fall is the signed distance of the lower half bitline below
``vvdd``, and the overshoot that of the higher one above it. The clear reads one row because a
read row holds its foot node at 0 V, and its select, turned on by the negative kick of the
Q-branch node, then refills that node from the foot and not from the bitline.
``select_lead_ps`` is the time from ``wwl_a_n`` settled within 10 % of ground to ``wwl_a`` at
50 % in cycle 3.

``signoff sim signoff/mrf.toml droop --corner C --samples 0``, extracted half column:

======  ========  ============  ============  ============  ==============  ========
Corner  droop_mv  overshoot_mv  dip_write_mv  dip_clear_mv  select_lead_ps  CPU time
======  ========  ============  ============  ============  ==============  ========
tt      -1.17     145.4         91.3          1.57          241             86 s
ss      -1.21     128.6         58.8          -1.25         337             90 s
ff      0.39      163.9         132.2         18.5          175             80 s
======  ========  ============  ============  ============  ==============  ========

About 37 s of each run is the set-up of the deck's transistors and the operating point, before
the first time step, and the rest is the 13.5 ns transient, so the runs stay above a minute. The testbench with PWL stand-ins for the phase, precharge and
reset lines took 44 s at ff on the same netlists.

The three mismatch samples at ff give ``droop_mv`` from 0.40 to 0.55 mV, ``dip_write_mv`` from
118.5 to 133.8 mV and ``dip_clear_mv`` from 11.8 to 20.1 mV, so the write dip keeps 16 mV of the
150 mV row in its worst sample. The bench as CI runs it (``--samples 3`` at ff, four runs with
the nominal one) took 313 CPU seconds, against 156 with the stand-ins. These times were taken
with other simulations on the machine.

We read every cycle's waveforms at ff (``rwl``, ``wwl_a``, ``wwl_a_n``, ``wd_a5``, ``pch_a_n``,
both half bitlines and the stack nodes of rows 4, 5 and 12).

- In every cycle ``wwl_a_n`` settles about 0.49 ns after the clock edge, and ``pch_a_n`` crosses 90 %
  about 0.05 ns later. Precharge therefore releases just as the select settles, and the
  wordlines reach 50 % 0.175 ns after the select (0.34 ns at ss).
- Cycle 3 gives the write dip. The falling ``wwl_a_n`` kicks the foot node and the Q-branch node
  of every row to about -0.45 V. ``wwl_a`` opens 0.15 ns later, with row 5's foot node still at
  -0.38 V. The bypass select joins it to the bypass node, which ``wd_a5`` holds on the bitline,
  and the written 1 turns on row 5's Q-branch data device onto its own node at -0.36 V. Both
  nodes are refilled from the upper half bitline, which falls to 1.768 V 0.25 ns after ``wwl_a``
  opens, and the keeper then restores about 90 mV a ns. The Q-branch nodes of the other rows
  are still at -0.3 V 0.4 ns after ``wwl_a`` opens, so their data devices, whose gates are at
  0 V, stay weakly on. The lower half, which holds no written row, falls 39 mV through them.
- Cycle 2 reads all rows. The select rises as precharge releases, and it and the 16 read
  wordlines lift the upper half, simulated with its extracted coupling to those lines, to
  2.064 V (``overshoot_mv``). It is drawn back to 1.908 V by the end of the cycle. The lower
  half, whose estimated wiring is all to ground, peaks at 1.93 V and ends 0.4 mV below ``vvdd`` at ff, and above it at tt and ss.
- Cycle 1 clears row 5. The falling select kicks row 5's stack while precharge releases and
  pulls the upper half to 1.840 V before the window opens. Inside the window the upper half
  falls to 1.8815 V 0.23 ns after the read wordline, and the keeper restores it to 1.894 V by
  the end of the cycle.
- ``rd_a`` stays low in all three cycles.

With the pins at the clock edge (``--at tlaunch_ns=0``) at ff, the select settles about 0.25 ns
before precharge releases and 0.375 ns before the wordlines, and the write dip is 59.9 mV and the
clear dip 5.3 mV. The latest launch is therefore the worst case for both dips.

Stack testbench
---------------

``benches/stack.sp`` holds the keeper rows and the spread of the read path. One schematic
``mrf_cell`` and one ``mrf_pch`` sit on bitlines held by sources, and operating points in the
control section step their pins through the cases below. The read path is row 3 of the drawn half
column, read through its bypass: ``wwl`` and ``wd_a3`` are high from the start, which writes every
row, and then ``rwl_a3`` rises from an ``mrf_wldrv`` on a phase line with a 135 ps edge. The read
wordline carries 46.7 fF of wire and the foot gates of 15 cells, and ``rd`` carries 10 fF of pin
and 11.2 fF of route. The other half bitline and port B are idle and precharged.

=======================  =======================================================================
Figure                   Meaning
=======================  =======================================================================
``keeper_stack_ratio``   current of the weaker branch (stored 1, or written 1 through the
                         bypass) against the keeper, both at half the supply
``keeper_leak_ratio``    keeper current against 8 times one cell's leakage, both at 0.95 vdd,
                         read wordline high, data devices off, the worse of ``we`` high and low
``rwl_to_rd_ns``         ``rwl_a3`` at 50 % to ``rd_a`` at 50 %
=======================  =======================================================================

``signoff sim signoff/mrf.toml stack --corner C --samples 0``:

======  ========  =========  =====  ========  ===========  ======  ==========  ========
Corner  Stack     Keeper at  Ratio  Keeper    Leakage of   Ratio   rwl to rd   CPU time
                  vdd/2             at 0.95   16 branches
======  ========  =========  =====  ========  ===========  ======  ==========  ========
tt      93.2 uA   9.54 uA    9.77   2.29 uA   0.028 nA     80,700  0.568 ns    6.4 s
ss      73.9 uA   7.30 uA    10.12  1.91 uA   0.026 nA     73,900  0.800 ns    6.8 s
ff      112 uA    11.45 uA   9.78   2.73 uA   0.282 nA     9,670   0.448 ns    6.3 s
======  ========  =========  =====  ========  ===========  ======  ==========  ========

Both branches carry the same current, and both select states leak the same, because the two
branches are alike. Over 30 mismatch samples at ss the read path spreads from 0.742 to 0.867 ns
(mean 0.806 ns, sigma 35.7 ps against the 37 ps row). The sense inverter sets the keeper's gate
at half the supply, so the keeper current there spreads from 2.2 to 7.7 uA over the samples. The
whole bench (ss, ff and the 30 samples) took 110 CPU seconds with two runs at once.

Fault F2 (the keeper at minimum length) raises the keeper current at ss to 37.1 uA, and the ratio
falls to 1.99, so ``keeper_stack`` fails. The read path does not move, because the drawn half
column keeps its own keeper.

``rwl_a3`` rises 10 to 90 % in 82 ps at ss here, against about 100 ps in the wtr testbench, where
vvdd comes through the header share.

Design failures
---------------

Select edge kicks the stack nodes
   With the wordline drivers in place, the write dip at tt rose from 80 mV to 125 mV, and the
   half bitline with no set bit sagged by 40 mV. A read leaves the Q branch and foot nodes at
   0 V. When ``wwl_a_n`` falls, the select's channel charge pushes both floating nodes to about
   -0.5 V, so every data device at 0 turns weakly on and drains the bitline for nanoseconds.
   The bench had released precharge at 0.3 ns, before the select settled at about 0.35 ns.
   Ending precharge with a stand-in ``ph_a`` at 0.5 ns, after the select had settled, brought
   the dip to 87 mV, with 17 to 19 mV of sag on the other half. The phase generator must keep
   precharge on until the selects have settled. Driven by ``mrf_phase``, the droop testbench
   now finds the select settled only about 0.05 ns before precharge releases at ff, and the
   write dip there is 132 mV.

Droop read against the wrong level
   The first droop deck took the bitline's own level at precharge release as its reference.
   That level moves as the selects and data switch, so the figure shifted by about 17 mV
   between phases. Both figures are now falls below ``vvdd``.

Droop window opened before the read
   The next droop deck read its minimum from precharge release, clamped at 0. On the extracted
   half column it found that minimum at the first point of its window (1.63 mV at ff), before
   precharge had released and before any read wordline had risen, so the figure and its three
   mismatch samples were precharge ripple. The window now opens with the read wordlines at 90 %,
   and the fall is signed.

Latch state at time zero
   The first speed deck started its transient with ``uic``, and the latch's ``x`` node rose at
   t = 0 from uninitialised inner nodes. The decks now set ``.ic`` on every bistable node and
   solve the operating point.

Trip point stays near vvdd/2
   Weakening the latch's hold nfet to raise the trip point and gain read speed moved it by 1 mV.
   The input pfet threshold sets the trip point, so the hold nfet stays at minimum length.

Minimum-length keeper
   A keeper drawn at L = 0.15 um instead of 1 um slows the ss read from 0.54 ns to 0.67 ns, and
   the read still completes. A fault of this kind moves the write-to-read figure by 0.13 ns, and
   it fails only where that figure has less margin than this.
