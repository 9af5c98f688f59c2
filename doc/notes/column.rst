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
with schematic drivers and PWL stand-ins for the phase, precharge and reset lines, with vvdd held
by a source. Port A evaluates in three 2.5 ns phases, each after a 1 ns precharge phase, and
every pin changes 0.2 ns into its phase, the latest time that the pin table allows.

=====  ==========================================  ====================================
Phase  Operation                                   Figure
=====  ==========================================  ====================================
1      clear of the column, whose row 5 holds a    ``dip_clear_mv``
       1, the cleared row alone read
3      all 16 rows read, no bit set                ``droop_mv``, ``overshoot_mv``
5      a 1 written into row 5, row 2 read          ``dip_write_mv``
=====  ==========================================  ====================================

Each window runs from the phase's first read wordline at 90 % to the end of the phase. A fall is
the signed distance of the lower half bitline below ``vvdd``, and the overshoot that of the
higher one above it. The clear reads one row because a read row holds its foot node at 0 V, and
its select, turned on by the negative kick of the Q-branch node, then refills that node from the
foot and not from the bitline. With all rows read, the upper half falls 4 mV less at ff.

``signoff sim signoff/mrf.toml droop --corner C --samples 0``, extracted half column:

======  ========  ============  ============  ============  =========
Corner  droop_mv  overshoot_mv  dip_write_mv  dip_clear_mv  CPU time
======  ========  ============  ============  ============  =========
tt      -1.42     104.3         91.4          3.2           39.5 s
ss      -2.39     94.6          83.3          12.7          37.3 s
ff      0.12      110.4         92.9          8.8           34.7 s
======  ========  ============  ============  ============  =========

The three mismatch samples at ff give ``droop_mv`` from -0.46 to 0.18 mV, ``dip_write_mv`` from
92.7 to 94.3 mV and ``dip_clear_mv`` from 7.8 to 10.1 mV. The whole bench (ff and its three
samples) took 156 CPU seconds, against 142 before the clear phase was added.

The falling select kicks the Q-branch and foot nodes of the unread rows to -0.41 V at ff. They
recover over the whole phase, and the clear's falling ``wwl_a`` leaves the bypass nodes at
-0.2 to -0.26 V for the phases after it. In the droop phase those bypass nodes draw the lower half
bitline 0.12 mV below ``vvdd`` by the end of the phase at ff, which is why ``droop_mv`` is
positive there and negative at tt and ss. The write phase also starts with row 5's bypass node at
-0.2 V instead of 0 V, and the launch at 0.2 ns brings its select closer to the end of precharge.
With the launch at 0.1 ns the write dip at ff is 65.9 mV and the clear dip 4.9 mV.

The stand-in phase line opens 0.5 ns into the phase at every corner, so at ff the selects settle
261 ps before the first wordline reaches 50 %, where the pattern testbench measures 119.8 ps for
the macro's own phase generator. With the phase line at 0.39 ns (about 150 ps of setup at ff) the
write dip at ff is 170.6 mV, over the 150 mV limit, and the clear dip 34.6 mV. The figures above
are therefore not yet at the earliest phase that the design allows.

Note that the largest excursion of the clear phase lies before the window. At ff the falling
select pulls the upper half bitline 94 mV below ``vvdd`` through row 5's stack while precharge is
still on, and precharge restores it before the read wordline rises.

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
   The bench had released precharge at 0.3 ns, before the select settled at about 0.35 ns. We
   now end precharge with ``ph_a`` at 0.5 ns, after the select has settled, as the phase order
   of the macro requires. The dip fell to 87 mV, and 17 to 19 mV of sag remains on the other
   half. The phase generator must keep precharge on until the selects have settled.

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
