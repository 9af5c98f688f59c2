Driver notes
============

The periphery of a port is built from two cells. ``mrf_wdrv`` is a pair of inverter chains that
drive a line pair, ``q`` in two stages and ``q_n`` in three. ``mrf_wldrv`` is a NAND2 of ``en``
and ``ph`` followed by three tapered inverters, with one nfet on ``wl`` gated by ``clamp``. The
phase generator ``mrf_phase`` makes the phases, the precharge lines and the latch resets from
these two cells, a few kit gates and two RC delays. Every pin enters through a
``sky130_fd_sc_hd__buf_2`` on vvdd.

Cells
-----

==========  ============================  ===================================================
Cell        Ports                         Loads it is sized for
==========  ============================  ===================================================
mrf_wdrv    d q q_n vvdd vss              wd and wd_n of a row (16 cells, 16 fF of wire each)
                                          while the whole row is written, or wwl_n of a
                                          column (16 selects, 12.8 fF) and one ``en`` input
mrf_wldrv   en ph clamp wl vvdd vdd vss   rwl (16 foot gates, 16 fF), wwl (16 cells, 12.8 fF),
                                          a phase line (32 ``ph`` inputs, 30 fF) or a
                                          precharge line (32 precharge gates, 20 fF)
==========  ============================  ===================================================

The output inverters of ``mrf_wdrv`` are 32 um pfet and 15 um nfet. The pfet is set by the sag
of wd while 16 storage nodes are pulled up through their access devices, not by the edge
rate. ``mrf_wldrv`` ends in 16 um and 6 um. Its ``ph`` input is 0.84 um pfet and 1 um nfet,
because 32 of them load each phase line. The pfets of ``mrf_wldrv`` have their wells on vdd, so
the wells stay reverse biased while vvdd is collapsed or ramping.

Phase generator
---------------

* ``clk`` gates a NAND2 with ``run_a`` for port A and an AND2 with ``run_b`` for port B. Each
  output drives an RC of an n-diffusion resistor and an nfet gate, and an inverter gives the
  delayed clocks ``ck_a`` and ``ck_b``. The RC stands for the 0.2 ns input window, which does
  not scale with the corner (write-to-read notes, "Phase delay").
* ``run`` passes a kit latch per port, transparent while that port's phase is off (dlxtn on
  ``clk_e``, a buf_1 of clk, for port A, dlxtp for port B).
* ``en_a = clk & run_a``. ``ph_a`` comes from an ``mrf_wldrv`` on ``en_a`` and ``ck_a``, so it
  rises with the RC and falls with the clock. Port B is the same on the inverted clock. The two
  phases therefore never overlap.
* ``pch_a_n`` comes from a second ``mrf_wldrv`` on the same inputs, on its own line.
* ``rst_a`` is ``en_a & !ph_a``, ORed with ``!run & !rel`` and buffered by an ``mrf_wdrv``.

Edges at the first write cycle of the wtr testbench, after the rising clk edge, with the data
launched at the edge (``signoff sim signoff/halfcol.toml wtr --corner C``, extracted half column,
waveforms read from the run's raw file, before port B's resistor and segment 1's gate driver
changed; CI gives rd_a at 1,751 ps at ss with both):

======================================  ==========  ==========
Edge (50 % unless noted)                ss          ff
======================================  ==========  ==========
wd_a3 at 90 %                           363 ps      242 ps
wd_a_n3 at 10 %                         463 ps      311 ps
ph_a                                    787 ps      549 ps
rwl_a3, wwl_a                           1,040 ps    711 ps
half bitline falls                      1,398 ps    964 ps
rd_a                                    1,733 ps    1,138 ps
======================================  ==========  ==========

Results
-------

All figures are from the schematic, with ``signoff sim signoff/mrf.toml wtr --corner C``, before
the half column was drawn and before vvdd came through the header share. The present figures, on
the extracted half column, are in the corner notes, section "Write-to-read through the header".

======  ========  ======  ========  ==========
Corner  delay_ns  errors  setup_ps  wd_sag_pct
======  ========  ======  ========  ==========
tt      0.952     0       225       8.3
ss      1.323     0       333       8.3
ff      0.759     0       174       8.5
======  ========  ======  ========  ==========

``delay_ns`` is from wd at the pin to rd, both at 50 %, in a whole-row write of a 1 that is read
in the same phase. ``errors`` counted the four reads (the same-phase one, a stored 1 with wd at 0,
a clear while reading, a stored 0) whose rd is wrong at the end of the phase; the deck now also
reads a stored 1 of a row on the other half bitline, five reads in all. ``setup_ps`` is the
smallest time from the latest of wd, wd_n, wwl_n and the two enables reaching 10 % of their rail
to the first wordline at 50 %, over the four cycles. ``wd_sag_pct`` is the largest sag of wd
(writing 1) or wd_n (writing 0) while the row is written.

With wwl_a and wwl_a_n exchanged on the read-stack selects of the cell (fault F1, applied to a
scratch copy), the stored read of the 1 failed and ``errors`` was 1 at ss. That run used the
netlist before the precharge line got its own ``mrf_wldrv``.

Design failures
---------------

Write data sagged under a whole-row write
   With 12 um output pfets, wd fell to 1.33 V at ss (22 %) and 24 % at ff while 16 cells were
   written, because the access devices pull charge from wd into 16 storage nodes at 0 in about
   100 ps. The output pfets went to 32 um and the nfets to 15 um, and the sag is now 8.3 to
   8.5 %.

Supply node replaced by the parameter
   In the first wtr runs rd settled at 1.36 V and the storage node of the written row at the
   same level. ngspice replaces a node named like a parameter (``vdd``) by that parameter on an
   X line of more than 100 nodes, so the cells and the latch output sat on a floating node
   ``{vdd}``. The testbench calls its always-on node
   ``vpwr``, and ``mrf_col`` now lists its supplies first.

Setup margin at ff
   With ``ph_a`` taken from the replica's ``q`` output, ``setup_ps`` was 102 ps at ff, because
   wd_n and wwl_n come from the three-stage ``q_n`` side. The phases now come from ``q_n``, and
   port A's replica has an extra inverter. The margin is 174 ps at ff for 60 ps more delay at
   ss.

Precharge against select and wordline
   Precharge released from ``en_a`` ended before the selects settled, which lets a falling
   wwl_n pull the stack nodes below 0 V. Taken from ``ph_a`` through an ``mrf_wdrv`` it ended
   after the selects, but its 90 % point was only 24 ps ahead of the wordlines at ff. A copy of
   the phase driver puts it between the two, 29 ps after the selects and 125 ps before the
   wordlines at ff.

Reset pulse lost at ss
   A reset pulse ending at the replica edge instead of the phase was over before the bitlines
   fell, but port B's pulse was only about 100 ps wide at ss and never reached 50 % on
   ``rst_b``. The pulse ends at the phase again. Its fall lags the bitline fall by about 200 ps
   at ss and 90 ps at ff, which the set-dominant latch tolerates (rd is not delayed).

Plain ngspice runs disagree with signoff
   A copy of the signoff deck run with plain ngspice (no compatibility mode) gave 1.20 ns at tt
   instead of 0.87 ns, with a ``ph_a`` edge about five times slower. The kit's ngspice init selects
   ``ngbehavior=hsa``, and with that in ``.spiceinit`` the copy matches signoff exactly. The
   cause of the difference was not traced. Scratch runs set ``ngbehavior=hsa``.

Open items
----------

* The clamp was not simulated through a vvdd collapse and ramp. It only has to hold ``wl``
  against leakage, because ``run`` keeps every ``en`` of a phase driver low whenever ``clamp``
  is high.
* Precharge releases about 50 ps after wwl_n settles at ff (droop testbench on the phase
  generator, pins at 0.2 ns). The write dip of an unread row is then 132.2 mV at ff against its
  150 mV row, and 133.8 mV in the worst of three mismatch samples. Keeping precharge on longer
  after the select would widen that margin at the cost of setup time.
* The wtr testbench ties the bitlines of the 15 stand-in cells of the written row to vvdd, so
  their bypass stacks draw about 1 mA from the header share while rwl_a3 is high. This errs on
  the slow side: with those bitlines on a source of their own the latch stage read 24 ps faster
  at ss in a scratch copy (model notes).
