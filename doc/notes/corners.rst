Corners and mismatch
====================

CI runs every bench at three corners (tt 1.8 V 27 C, ss 1.7 V -40 C with the high resistor and
capacitor corner, ff 1.9 V 105 C with the low one) and a few fixed-seed mismatch samples where
matching matters. The crossings of the supply and temperature ranges, the skewed corners sf and fs,
the MIM plates against the opposite transistor corner and the whole-macro pattern under mismatch
run outside CI, through ``sweeps/mrf_sweeps.toml``. That configuration includes
``signoff/mrf.toml`` and adds the corners, a row for the hold margin without mismatch, and a
second name for the pattern bench whose rows carry samples. Since the half column was drawn,
every bench simulates it from its extracted layout (capacitance only) and the rest of the macro
from the schematic, with wire loads taken from that extraction; figures from before are marked as
the schematic's.

The tables below belong to the design before the write-to-read was timed from the clock edge and
the phase generator and latch were redesigned, with the write data launched 0.2 ns after the edge.
The present crossings, mismatch runs and corner figures are in the datasheet, sections "Mismatch"
and "Crossings of process, supply and temperature", and in the write-to-read notes.

Write-to-read through the header
--------------------------------

The wtr testbench takes vvdd from a sixteenth of ``mrf_hdr``: the cell itself, instantiated with
``m = 0.0625``, every segment on and the discharge off, its enables and ``dis`` coming from kit
buffers on the always-on supply behind 100 Ohm. The share follows the cell when its segments are
resized. The ``hdr_share`` testbench checks it against the whole header, with vvdd held by a source
at vdd for the on-resistance and capacitance (1 MHz) and at 0 V for the saturation current.
Figures of ``signoff sim sweeps/mrf_sweeps.toml hdr_share --corner C`` (schematic of the header):

=======  ========  ========  ==========  ==========  ========  ========
Corner   Ron       Ron       Isat        Isat        C whole   C share
         whole     share     whole       share
=======  ========  ========  ==========  ==========  ========  ========
tt       1.49 Ohm  23.8 Ohm  347.7 mA    21.73 mA    9.03 pF   0.565 pF
ss       1.80 Ohm  28.8 Ohm  211.1 mA    13.19 mA    9.74 pF   0.609 pF
ff       1.31 Ohm  21.0 Ohm  504.6 mA    31.54 mA    8.35 pF   0.522 pF
=======  ========  ========  ==========  ==========  ========  ========

Every ratio is 16. The capacitance holds the two MIM plates and the junctions of the segments on
vvdd. The plates scale only because every device of ``mrf_hdr`` carries its own ``m`` (design
failures below).

``signoff sim signoff/mrf.toml wtr --corner C --samples 0`` on the extracted half column gives:

======  ========  ======  ========  ============  ==========
Corner  delay_ns  errors  setup_ps  vvdd_drop_mv  wd_sag_pct
======  ========  ======  ========  ============  ==========
tt      1.250     0       274       144           11.3
ss      1.744     0       414       121           10.8
ff      0.989     0       199       168           12.1
======  ========  ======  ========  ============  ==========

``vvdd_drop_mv`` is the largest fall of vvdd below vdd over cycles 1 to 5. The wire loads of the
other 15 columns and of the undrawn half are those of the drawn half column's extraction (layout
notes, "Wire estimates below the drawn figures"); with the first estimates the same command gave
1.214, 1.693 and 0.962 ns. Before the header share, with vvdd from an ideal source,
``signoff run signoff/halfcol.toml`` gave 1.610 ns at ss, and the share with the whole header's
decoupling (plates without ``m``) gave 1.733 ns in ``signoff/mrf.toml``. On a copy of the deck at ss, ``delay_ns`` read 1.4983,
1.4991, 1.5018 and 1.5108 ns with step caps of 2, 5, 10 and 25 ps, for 345, 173, 102 and 62 CPU-s
(schematic, before the half column was drawn); the deck caps the step at 10 ps.

Note that the testbench hangs the phase generator, the loads of every column's phase and precharge
lines and a whole row's write driver on the one-column share. In the macro these are shared by 16
columns, so the share's drop exceeds the whole macro's in the pattern, and the figure errs on the
slow side.

Mismatch in CI
--------------

Four project rows of ``signoff/mrf.toml`` run three fixed-seed samples each, beside the nominal run.
Figures of the CI run on a clean clone (``.ci/run``, extracted half column):

==========================  ======  ========  ==============================  ==================
Row                         Corner  Nominal   Samples 1, 2, 3                 Worst sample
==========================  ======  ========  ==============================  ==================
write_to_read_mismatch      ss      1.744 ns  1.669, 1.762, 1.732 ns          1.762 ns (2)
column_function_mismatch    ss      0         0, 0, 0                         0
bitline_droop_mismatch      ff      1.63 mV   1.66, 1.63, 1.64 mV             1.66 mV (1)
write_dip_mismatch          ff      62.4 mV   60.2, 58.7, 60.7 mV             60.7 mV (3)
==========================  ======  ========  ==============================  ==================

The samples also gave ``setup_ps`` of 390, 428 and 392 ps in the wtr testbench (414 ps nominal).
A wtr run takes about 2.3 CPU minutes at ss and a droop run about half a minute at ff, so the six
samples cost about 8 CPU minutes of CI. We chose three samples because CI's simulations were
already near their 180 CPU-minute cap. On the schematic, before the half column was drawn, the
same rows gave 1.493 ns and 76.8 mV at their worst samples.

Crossings
---------

``make crossings`` runs the shortest testbench of each block (wtr, droop, snm, hdr) once at each
crossing, with ``signoff sim sweeps/mrf_sweeps.toml wtr droop snm hdr --corner C --samples 0``,
and the whole-macro sleep testbench at ff 1.9 V -40 C for the inrush. Each row is judged at the
crossing against its own limit. The hold margin at a crossing is one run with no mismatch at the
crossing's own supply and temperature. The sf and fs crossings use the typical resistor and
capacitor corner, ff the low one and ss the high one, except the last two lines, which pair the
MIM plates with the opposite transistor corner.

==============  =====================  ======================
Corner          Process, vdd, temp     Resistor and capacitor
==============  =====================  ======================
ff_1v7_hot      ff, 1.7 V, 105 C       low
ff_1v9_cold     ff, 1.9 V, -40 C       low
ss_1v7_hot      ss, 1.7 V, 105 C       high
sf_1v7_cold     sf, 1.7 V, -40 C       typical
fs_1v7_cold     fs, 1.7 V, -40 C       typical
sf_1v9_hot      sf, 1.9 V, 105 C       typical
fs_1v9_hot      fs, 1.9 V, 105 C       typical
ff_cap_high     ff, 1.9 V, 105 C       high
ss_cap_low      ss, 1.7 V, -40 C       low
==============  =====================  ======================

Block testbenches (``make crossings-blocks``, table written by ``benches/sweep_table.py``; the half
column from its extracted layout, the rest from the schematic):

===========  =============  =============  ===============  =========  =============  ================
Corner       write_to_read  bitline_droop  column_function  write_dip  header_inrush  hold_snm_nominal
===========  =============  =============  ===============  =========  =============  ================
ff_1v7_hot   1.1753         1.613          0                61.645     6.299          634.6
ff_1v9_cold  0.88194        1.551          0                50.383     9.3687         735.1
ss_1v7_hot   1.7659         2.102          0                80.355     5.9189         681.9
sf_1v7_cold  1.412          1.918          0                59.788     6.3913         581.9
fs_1v7_cold  1.4058         1.633          0                42.152     7.5704         748.7
sf_1v9_hot   1.1411         1.998          0                70.744     7.6755         669.6
fs_1v9_hot   1.2103         1.79           0                71.745     6.8551         720.4
ff_cap_high  0.98936        1.634          0                62.366     7.9302         677.3
ss_cap_low   1.7442         1.971          0                55.616     6.0115         665.3
===========  =============  =============  ===============  =========  =============  ================

================  ============  ====
Row               Limit         Unit
================  ============  ====
write_to_read     at most 2     ns
bitline_droop     at most 150   mV
column_function   at most 0     bits
write_dip         at most 150   mV
header_inrush     at most 10    mA
hold_snm_nominal  at least 200  mV
================  ============  ====

Every block row is met at every crossing. The smallest margins are the header's inrush into its
bench load at ff 1.9 V -40 C (9.37 mA against 10 mA) and write-to-read at ss 1.7 V 105 C (1.766 ns
against 2.0 ns, 1.744 ns at ss 1.7 V -40 C, where its row is judged). The 36 runs took 26.7 CPU
minutes (``/usr/bin/time`` around the make target).

The first run of the crossings, on the schematic with the first-cut header and before the half
column was drawn, also met every block row; its write dip was largest at ss 1.7 V 105 C
(100.7 mV) and its header inrush at sf 1.7 V -40 C (6.65 mA).

The whole-macro sleep testbench at ff 1.9 V -40 C (``make crossings-sleep``, that is
``signoff sim sweeps/mrf_sweeps.toml sleep --corner ff_1v9_cold --samples 0``, extracted half
column):

=================  =============  ===============  =========  ======  =================  ==========  =============  ================
Corner             sleep_current  sleep_retention  wake_time  inrush  sleep_current_2ua  sleep_hold  sleep_settled  wake_step_inrush
=================  =============  ===============  =========  ======  =================  ==========  =============  ================
sleep_ff_1v9_cold  0.074686       0                16.041     8.2875  0.074686           0           1.0127         8.2875
=================  =============  ===============  =========  ======  =================  ==========  =============  ================

Every row is met. The largest wake step is the second, 8.29 mA (2.39 mA of it the header's own
current, 5.90 mA the periphery's, each its own peak), against 7.72 mA at ff 1.9 V 105 C. The sleep
current is shown for completeness, since its rows are specified at 105 C. The run took 8.9 CPU
minutes.

The first run of this crossing, with the first-cut header and phase generator and the sleep bench
that read the current with clk running, missed the inrush row with 11.36 mA at the second wake
step, had not settled (57 %) and took 51.4 CPU minutes. The repairs are in the integration notes,
section "Wake inrush".

Pattern under mismatch
----------------------

``make mismatch`` runs the whole-macro pattern with two fixed-seed mismatch samples (seeds 1 and 2)
at ss and at ff, one ``signoff sim sweeps/mrf_sweeps.toml pattern_mismatch --corner C`` per
corner. The bench is the pattern deck and its post under a second name, so that only the rows that
carry samples run it: every sample must read back the pattern without error, check all 256 cells
and keep a setup margin of 100 ps. ``JOBS`` sets the whole-macro runs at once (each holds about
5.6 GiB) and ``MISMATCH_CORNERS`` narrows the corners. signoff takes either no samples or at least
two, so the smallest run is two samples at one corner.

``make mismatch JOBS=2`` ran both corners, two samples at a time, on the extracted half column.
Its table (written by ``benches/sweep_table.py``, each row's worst sample):

======  =================  ======================  =====================
Corner  function_mismatch  cells_checked_mismatch  setup_margin_mismatch
======  =================  ======================  =====================
ss      0 at sample 1      256 at sample 1         314.31 at sample 1
ff      0 at sample 1      256 at sample 1         114.13 at sample 1
======  =================  ======================  =====================

The post output of each sample:

=======  ==========  ======  =======  ========  ============  ===============
Corner   Sample      errors  cells    power_mw  vvdd_drop_mv  setup_margin_ps
                             checked
=======  ==========  ======  =======  ========  ============  ===============
ss       1           0       256      4.965     63.96         314.3
ss       2           0       256      4.965     64.01         318.3
ff       nominal     0       256      7.549     83.93         119.8
ff       1           0       256      7.560     83.92         114.1
ff       2           0       256      7.551     83.66         120.2
=======  ==========  ======  =======  ========  ============  ===============

The nominal line at ff is ``signoff sim signoff/mrf.toml pattern --corner ff``. Every sample reads
the pattern back without error and keeps its setup margin; the smallest, 114.1 ps at ff, is the
nominal's 119.8 ps less 5.7 ps of mismatch. The four runs took 103.2 CPU minutes, 25.8 a run, and
53 minutes of wall time.

An earlier attempt at ss, with the first-cut header and before the half column was drawn, gave
0 errors, 256 cells, a drop of 100.5 mV and 231.6 ps for seed 1; its seed 2 was killed by the
kernel's out-of-memory killer while other whole-macro runs shared the machine.

Design failures
---------------

Header share carried the whole decoupling
   The first share of the header in the wtr testbench was ``mrf_hdr`` with ``m = 0.0625``. Its
   segments and discharge scaled by 16, but its capacitance on vvdd was 5.66 pF against 7.69 pF
   for the whole header at tt. ngspice passes an instance's ``m`` down only to nested instances
   that carry an ``m`` of their own, and the two MIM plates and the slow gate drivers of
   ``mrf_hdr`` carry none. A small deck of nested capacitors behaves the same. With ``m=1`` on
   the plates, in a scratch copy, the share's capacitance is 0.480 pF and the wtr delay at ss
   rises from 1.475 ns to 1.502 ns. The plates and the gate drivers of ``mrf_hdr`` now carry an
   explicit ``m=1``, which leaves the whole header unchanged, and the share's figures above scale
   by 16.

Inrush at ff 1.9 V -40 C
   The sleep testbench peaks at 11.36 mA, 1.4 ns after segment 1 is enabled, while clk is steady
   and vvdd rises from 1.08 V to 1.85 V. Segment 0 has brought vvdd only to 1.07 V in the 5 ns
   of the first step, so segment 1 opens on 0.8 V of headroom with cold fast devices. The
   current that the periphery draws during the ramp was not separated from the charging
   current. The header testbench gives 3.77 mA at the same crossing, so its load stands for much
   less than what the macro's vvdd draws in the first wake step. The fix came with the repairs
   of the wake inrush (gated phase replicas, segment 1 of 100 um on a slower gate, the header
   bench loaded with 10 pF), after which the same crossing peaks at 8.29 mA.

Sleep testbench past its time-out
   At ff 1.9 V -40 C the sleep testbench ran past its 45-minute time-out (43.6 CPU minutes, no
   figure), against 21 minutes at ff 1.9 V 105 C. The sweeps configuration sets
   ``patience = 3``, and the run then finished in 51.4 CPU minutes. The cause of the longer run
   was not traced. The present sleep testbench, which stops clk while the current settles and
   skips the operating point, ran this crossing in 8.9 CPU minutes.
