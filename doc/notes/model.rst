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
precharge        phase falls, bitline high after t_precharge  ``t_precharge_ns``
rd rises         half bitline falls + t_latch                 ``t_latch_ns``
rd falls         clk edge + t_reset + t_latch_reset           ``t_reset_ns``, ``t_latch_reset_ns``
rd released      rel + t_release                              ``t_release_ns``
===============  ===========================================  ====================================

The write-to-read of the wtr stimulus is therefore

    wtr = max(t_launch + t_data, t_phase_a + t_wordline) + t_bypass + t_latch - t_launch

with t_launch = 0.2 ns. The bench checks that the model's simulated figure equals this sum
within 2 ps. The end-to-end figure is never a parameter.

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
* ``stack``: two half bitlines of eight ``mrf_cell``, their ``mrf_pch``, a latch input and
  11.2 fF, one read through the bypass and one from a stored 1. The wordlines and the precharge
  line rise as the two benches above measured them and stay open 10 ns, so that a slow discharge
  still gives a finite delay.
* ``latch``: the drawn half column, whose latch of port A is set from ``bl_a_bot`` with the
  bitline fall of the stack bench, then reset and released, into 10 fF. The schematic latch runs
  beside it and prints ``latch_latch_schematic_ns``. The schematic has no wiring on the latch's
  inner nodes, which the extraction puts at 2.4 fF on x, 1.35 fF on z and 2.05 fF on rd, and
  at tt it reads 68 ps faster than the drawn latch.
* ``header``: a whole ``mrf_hdr`` driving 10 pF, woken in three steps 5 ns apart and put to sleep
  again, with one cell and one latch on their own always-on sources. Gives each step's peak
  current, the vvdd edges and the sleep current (header plus 256 cells and 32 latches, without
  the sequencer's cells).

The energy of a read phase is the idle energy plus one read enable and rwl and eight bitlines
and latches. A write phase is the idle energy plus one row's data and sixteen columns' selects
and wwl.

Results
-------

``signoff sim signoff/mrf.toml model --corner tt`` and ``--corner ss``. The model is summed from
the block benches above (schematic cells, drawn latch), and the transistor figure is the wtr
deck on the extracted half column.

========================  =======  =======
Figure                    tt       ss
========================  =======  =======
t_phase_a                 0.635    0.823
t_wordline                0.178    0.227
t_bypass                  0.227    0.273
t_latch                   0.289    0.439
wtr_ns (model)            1.129    1.562
transistor_wtr_ns         1.250    1.744
wtr_error_pct             9.69     10.44
CPU time of the bench     113 s    108 s
========================  =======  =======

Times are in ns. ``wtr_error_pct`` is the absolute difference over the transistor figure. About
90 to 100 s of each run is the wtr deck.

Copies of the bench's wtr deck with probes on the half column (ngspice, extracted half column)
split the transistor read as follows, against the model's stages:

==========================  ===========  ===========  ===========  ===========
Step, 50 % to 50 %          tt, deck     tt, model    ss, deck     ss, model
==========================  ===========  ===========  ===========  ===========
clk to ph_a                 0.667        0.635        0.875        0.823
ph_a to rwl_a3              0.194        0.178        0.254        0.227
rwl_a3 to bl_a_top          0.273        0.227        0.329        0.273
bl_a_top to rd_a            0.316        0.289        0.487        0.439
==========================  ===========  ===========  ===========  ===========

Every stage of the model is 5 to 17 % fast. The block benches take vvdd from an ideal source,
while the wtr deck feeds the column through a sixteenth of the header, whose vvdd sags to
1.62 V at ss and 1.70 V at tt at the phase edge and stays about 70 mV and 55 mV low through the
read. The bitline stage also differs because the stack bench's cells are schematic, whose
bitline junctions are a quarter smaller than the drawn ones. Both gaps are left in the figure
rather than corrected with a factor.

Planted keeper fault
--------------------

With F2 applied (the keeper at L 0.15 instead of 1.0), a scratch copy of the bench at ss read
``stack_bypass_ns`` 0.366 ns instead of 0.273 and ``latch_latch_ns`` 0.511 instead of 0.439, and
the model's write-to-read came out 1.727 ns, still under the 2.0 ns row (the wtr deck, whose
drawn half keeps its own keeper, read 1.764 ns). The bitline still falls all the way. The keeper
fights only until the sense inverter flips, and the stack is strong enough to pass that point
even against a minimum-length keeper, so the fault costs 0.17 ns and is not caught by
``model_write_to_read``, which stays listed as a miss in ``signoff/pending``. The bitline stage
is held to its 0.35 ns share of the write-to-read budget at ss by ``model_bitline_stage`` (0.273
ns without the fault), and the same patch fails that row. Both are [[fault]] entries of
``signoff/mrf.toml``, and CI judged them so. In a further scratch copy at ss with the keeper
at L 0.15 and twice its width (0.84 um), the bypass stack no longer pulled the bitline through
half the supply, and the bench stopped with that error.

Bench failures met
------------------

* The first wtr copy collapsed vvdd to 0.9 V and read nothing, because the run folder's own
  ``.spiceinit`` replaced the one that signoff writes, without ``ngbehavior=hsa``, so the kit's
  standard cells were read with the wrong scale. Each run folder's start-up file now sets the
  HSPICE compatibility as well as one thread.
* At ss, ``ph_b`` fell after the end of the first phase deck, which was 13.1 ns long. The deck
  now runs to 14.5 ns.
