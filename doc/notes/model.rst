Model notes
===========

``mrf_model`` is the real-number SystemVerilog model of the macro. It contains ``mrf_seq``
unchanged and two copies of one port (``mrf_model_port``), and it times every event with a real
delay parameter. The ``model`` bench characterises those parameters from small block benches at
the corner under test, runs the model on the stimulus of the wtr bench, and compares its
write-to-read with the whole-column wtr deck at the same corner.

Equations
---------

Each stage is one transport delay, applied with ``#`` in the model. A port behaves as follows
(port A shown; port B is the same with ``clk`` inverted):

===============  ===========================================  ====================================
Stage            Equation                                     Parameters
===============  ===========================================  ====================================
phase rises      clk edge + t_phase_a (port B t_phase_b)      ``t_phase_a_ns``, ``t_phase_b_ns``
phase falls      next clk edge + t_phase_end                  ``t_phase_end_ns``
wd, wd_n, wwl_n  pin + t_data                                 ``t_data_ns``
driver enables   pin + t_enable                               ``t_enable_ns``
rwl, wwl         (enable and phase) + t_wordline              ``t_wordline_ns``
bypass bitline   last of wd, wwl and rwl + t_bypass           ``t_bypass_ns``
stored bitline   rwl (cell at 1, wwl_n high) + t_stored       ``t_stored_ns``
precharge off    phase rises                                  none
precharge on     phase falls, bitline high after t_precharge  ``t_precharge_ns``
rd rises         half bitline falls + t_latch                 ``t_latch_ns``
rd falls         clk edge + t_reset + t_latch_reset           ``t_reset_ns``, ``t_latch_reset_ns``
rd released      rel + t_release                              ``t_release_ns``
===============  ===========================================  ====================================

The write-to-read of the wtr stimulus is therefore

    wtr = max(t_launch + t_data, t_phase_a + t_wordline) + t_bypass + t_latch - t_launch

with t_launch = 0, because the timed cycle changes its pins at the clock edge as the wtr deck
does, so the figure is also the time from clk to rd. The bench checks that the model's simulated
figure equals this sum within 2 ps. The end-to-end figure is never a parameter. Only the restore
is delayed by t_precharge, so the restore time does not enter the read (the tests run the model
with t_precharge of 0.34, 0.45 and 0.60 ns and get the same write-to-read). The stimulus ends
with a cycle whose pins change 0.2 ns after the edge, the latest that the pins allow, which is
checked for its read but not timed.

The header part steps ``seg_on`` from ``hdr_en_n`` (segment 0 after ``t_segment_ns``, segments 1
to 3 after ``t_segment_slow_ns``), moves ``vvdd`` toward the supply or toward 0 V with the time
constants that reach 2 % in ``t_vvdd_rise_ns`` and ``t_vvdd_fall_ns``, and adds a rectangular
current of each wake step's peak (``i_inrush_wake0_ma`` to ``i_inrush_wake2_ma``) for
``t_inrush_ns``. Each phase adds the energy of its kind (write if any ``we`` bit is set, else
read if any ``re`` bit is set, else idle) to ``idd_ma`` over ``t_supply_ns``, on top of
``i_sleep_ua``. ``energy_pj`` integrates ``idd_ma`` at ``vdd_v``. The model's cells start at 0,
where the silicon's start at random.

Block benches
-------------

``model/characterise.py`` runs the decks in ``model/decks`` through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, each in its own folder under ``$SIGNOFF_DIR``, and measures them from their
raw files with ``model/stages.py``. Pins have the wtr bench's edges (80 ps behind 100 Ohm) and
its wire loads. Delays run from 50 % to 50 % of the supply, as the wtr deck's ``delay_ns`` does.

Every deck but the header's takes vvdd through the same one-column share of ``mrf_hdr`` as the
wtr deck (``m`` of 0.0625, every segment on, the discharge off, both driven through buf_2 cells
on the always-on supply). Each share carries only the load that its own block puts on vvdd in a
column, so a deck sees the drop that its block causes and not the drop of the blocks that switch
beside it. Energies are read from the source that feeds the share, or from zero-volt sources
between vvdd and each path.

* ``phase``: ``mrf_phase`` from ``clk``, each phase line loaded by 32 ``mrf_wldrv`` inputs and
  42 fF, each precharge line by 32 ``mrf_pch`` and 32.1 fF, each reset line by 16 ``mrf_latch``
  and 36.6 fF. Gives the phase edges, the precharge and reset edges, their slews, and the idle
  energy of a phase.
* ``drivers``: a buf_2 and ``mrf_wdrv`` from the pin into a row's wd and wd_n (16 cells, 46.2 and
  35.4 fF), the same into a column's wwl_n (16 selects, 25.8 fF) and one ``en`` input, and a
  buf_2 into an ``en`` input. ``t_data`` is the latest of the six data and select edges,
  ``t_enable`` the latest of the four enable edges.
* ``wordline``: ``mrf_wldrv`` from a phase edge of the measured slew into a row's rwl (16 feet,
  46.7 fF) and a column's wwl (16 cells, 41 fF). ``t_wordline`` is the later of the two.
* ``stack``: one ``mrf_col``, whose top half is the drawn half column and whose bottom half comes
  from the netlist, with 10 fF on rd beside the route that ``mrf_col`` carries. Phase 0 writes 0
  into every row. Phase 1 writes a 1 into rows 3 (drawn half) and 11 (other half) while reading
  both through the bypass, with the wordlines and the precharge placed as the two benches above
  measured them, and stays open 10 ns, so that a slow discharge still gives a finite delay. Phase
  2 reads the two stored 1s. ``t_bypass`` and ``t_stored`` are the later of the two half
  bitlines, and ``t_precharge`` the later restore to 90 % of the supply.
* ``latch``: the drawn half column, whose latch of port A is set from ``bl_a_bot`` with the fall
  of the slower half bitline of the stack bench, then reset and released, into 10 fF of pin and
  the 11.2 fF route. The schematic latch runs beside it on a share of its own and prints
  ``latch_latch_schematic_ns``.
* ``header``: a whole ``mrf_hdr`` driving 10 pF, woken in three steps 5 ns apart and put to sleep
  again, with one cell and one latch on their own always-on sources. Gives each step's peak
  current, the vvdd edges and the sleep current (header plus 256 cells and 32 latches, without
  the sequencer's cells).

The drawn half column takes no ``.ic``, and its inner nets are not probed by name. Where the
layout does not match its schematic (under a planted schematic fault, or while a cell has been
changed and not yet drawn), the extraction loses the schematic's net names. ``characterise.py``
therefore finds the drawn half bitline in ``$SIGNOFF_NETLIST`` as the one net that the bypass
data devices of all eight rows share (the devices gated by ``wd_a0`` to ``wd_a7``), and the
stack deck probes that net.

The energy of a read phase is the idle energy plus one read enable and rwl and eight bitlines
and latches. A write phase is the idle energy plus one row's data and sixteen columns' selects
and wwl.

Results
-------

``signoff sim signoff/mrf.toml model --corner tt`` and ``--corner ss``. The model is summed from
the block benches above, and the transistor figure is the wtr deck on the extracted half column.

=========================  =======  =======
Figure                     tt       ss
=========================  =======  =======
t_phase_a                  0.607    0.747
t_wordline                 0.184    0.238
t_bypass, drawn half       0.287    0.337
t_bypass, other half       0.262    0.308
t_latch                    0.212    0.313
wtr_ns (model)             1.290    1.635
transistor_wtr_ns          1.335    1.708
wtr_error_pct              3.37     4.27
CPU time of the bench      205 s    205 s
=========================  =======  =======

Times are in ns. ``wtr_error_pct`` is the absolute difference over the transistor figure. The
block decks take 44 s of CPU time at each corner and the wtr deck 156 s. The model is within the
5 % of ``model_agreement_tight`` at both corners. The bitline stage at ss is 13 ps under its
0.35 ns row, and the drawn half is the slower of the two by 29 ps.

The wtr deck's waveforms split the transistor read as follows, against the model's stages:

==========================  ===========  ===========  ===========  ===========
Step, 50 % to 50 %          tt, deck     tt, model    ss, deck     ss, model
==========================  ===========  ===========  ===========  ===========
clk to ph_a                 0.619        0.607        0.762        0.747
ph_a to rwl_a3              0.191        0.184        0.249        0.238
rwl_a3 to bl_a_top          0.293        0.287        0.358        0.337
bl_a_top to rd_a            0.232        0.212        0.339        0.313
==========================  ===========  ===========  ===========  ===========

Every stage of the model is still 2 to 9 % fast, and the latch stage carries the largest part
of the difference at both corners, the bitline stage the next at ss. In the wtr deck vvdd stands
45 to 75 mV below the supply at both corners from the data launch to the end of the read,
because the phase generator, the data drivers, the wordline drivers and the column all draw on
the one share at once, while each block deck loads its share with its own block only. The stack
deck's wordlines and data reach the full supply, where the column's reach the sagging vvdd, so
its stacks are stronger. Most of the drop during the latch stage comes from the wtr deck's
stand-ins for the other 15 columns of row 3, whose bitlines are tied to vvdd. Their bypass
stacks conduct about 1 mA from vvdd for as long as rwl_a3 is high. On the netlists before the
latch's output pfet moved to vvdd, a scratch copy of the deck with those bitlines on a source of
their own read the latch stage 24 ps faster at ss (14 ps at tt), within 7 ps of the model, while
the bitline stage moved by less than 3 ps. Both gaps are left in the figure rather than
corrected with a factor.

Planted keeper fault
--------------------

The fault F2 puts the keeper of the schematic ``mrf_pch`` at minimum length (L 0.15 instead of
1.0). The drawn half column keeps its own keeper, so the fault reaches the model through the
other half of the stack bench's column. With F2 applied to a scratch copy, the bench at ss read
``stack_bypass_bottom_ns`` 0.424 ns against 0.336 on the drawn half, so ``model_bitline_stage``
fails (0.35 ns). The latch, set by that slower fall, took 0.346 ns, and the model's
write-to-read came out 1.755 ns, still under the 2.0 ns of ``model_write_to_read``, which stays
a listed miss. The wtr deck, whose timed row lies on the drawn half, read 1.709 ns. The bitline
still falls all the way. The keeper fights only until the sense inverter flips, and the stack
is strong enough to pass that point even against a minimum-length keeper. On the netlists
before the faster latch and phase generator, the same copy read 2.102 ns for the model, over
the row.

Bench failures met
------------------

* The first wtr copy collapsed vvdd to 0.9 V and read nothing, because the run folder's own
  ``.spiceinit`` replaced the one that signoff writes, without ``ngbehavior=hsa``, so the kit's
  standard cells were read with the wrong scale. Each run folder's start-up file now sets the
  HSPICE compatibility as well as one thread.
* At ss, ``ph_b`` fell after the end of the first phase deck, which was 13.1 ns long. The deck
  now runs to 14.5 ns.
* The first stack deck on the drawn half column probed ``xcol.xh.bl_a_top`` by name and stopped
  with no vector to write, while the latch and cell schematics had changed ahead of the layout.
  The deck now probes the net that the script finds in the extraction.
