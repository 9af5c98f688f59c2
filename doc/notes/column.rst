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
droop_mv         ``signoff sim signoff/mrf.toml droop``            tt      0 mV
droop_mv         same                                              ss      0 mV
droop_mv         same                                              ff      0 mV
dip_write_mv     same                                              tt      86.5 mV
dip_write_mv     same                                              ss      80.9 mV
dip_write_mv     same                                              ff      74.7 mV
snm_mv           ``signoff sim ... snm --samples 0``               tt      711 mV
snm_mv           same                                              ss      665 mV
snm_mv           same                                              ff      677 mV
snm_mv, worst    ``snm --samples 30 --at vdd=1.7 --at temp=105``   tt      637 mV
===============  ================================================  ======  ============

These runs were made while the drivers and the phase generator were still changing. With the
final netlists, ``signoff run signoff/mrf.toml -j 3`` gave a dip of 75.1 mV and no droop at ff,
and a worst hold margin of 624 mV over its 100 samples at tt, 1.7 V and 105 C.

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
   between phases. Both figures are now falls below ``vvdd``. Releasing the precharge pfet lifts the
   bitline above ``vvdd``, and sixteen stacks at ff 105 C leak too little for the keeper to
   lose ground, so the droop is a negative number. It is reported as 0, because signoff
   rejects a negative figure against a lone maximum.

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
