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

Sleep current not settled
-------------------------

The first whole-macro sleep runs gave 23 uA at tt and 24 uA at ff, falling by a factor of four
between the two windows of the bench. vvdd fell through the single 3 um discharge nfet with a time
constant of about 3.6 ns, and the supply current followed vvdd at about 0.4 mA per volt. We read
this as the displacement current of the junctions between vvdd and vdd (the header's drains and the
drivers' wells, which sit on vdd), about 1.4 pF, and not leakage, from the ratio of current to the
slope of vvdd; the nodes were not probed one by one. The discharge device now has four fingers. The
same bench in CI then gives 1.87 uA at tt and 1.59 uA at ss, and at ff 7.06 uA (6.79 uA from the
transistors and 0.27 uA estimated for the sequencer from the kit's Liberty), still falling by 19 %
from the earlier window to the later one, so the current has not fully settled in the 30 ns of sleep
that the bench allows. The row stays open. The header alone settles to 0.009 uA at ff in its own
bench, after 55 ns of sleep.

CPU time and memory of the whole-macro benches
----------------------------------------------

Each whole-macro run has about 7,200 kit transistors and holds 5.4 GiB, so ``make signoff`` sets
``-j`` from memory, four runs on this machine of 23.5 GiB. The times below are wall times of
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
