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
