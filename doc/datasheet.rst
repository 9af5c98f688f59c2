mrf: 16 x 16 dependency-matrix register file, sky130A
======================================================

mrf is a hard macro that holds the dependency matrix of an out-of-order scheduler. It has 16 rows
and 16 columns of 18-transistor cells, two write ports and two read ports, and runs ping-pong at
200 MHz: port A writes and reads in the phase with clk high, port B in the phase with clk low. A
write fills whole columns, and a read returns for every column the wired OR of the enabled rows,
with all 16 read wordlines of a port allowed at once. A port reads in its phase what it writes in
that phase, through a bypass merged into the read pulldown of every cell. The periphery sits on a
gated supply (vvdd) behind a four-segment header, so the macro can power down with its data
retained in the cells on vdd and wake in a fixed sequence.

Design
------

Each read bitline is a precharged wired OR over the rows of its column, split into two half
bitlines of 8 rows per port. Inside every cell the read stack of a port is a foot device on the
read wordline shared by two branches: the stored bit through a select on wwl_n (the complement of
the column's write enable), and the write data through a select on the phased write wordline.
While a column is written, its stored branch is cut before any read wordline rises, and the
bitline shows what is being written. A set-dominant latch merges the two half bitlines and holds
the result through the other phase, and its output gate sits on vdd, gated by rel.

======================  =========================================================================
Block                   Content
======================  =========================================================================
mrf_cell                cross-coupled inverters (hvt pull-ups, long-channel pull-downs), two
                        differential write ports, two read stacks of five nfets
mrf_wdrv                inverter pair driving a row's wd and wd_n, or a column's wwl_n
mrf_wldrv               NAND of enable and phase, tapered inverters, and a clamp nfet on vdd
mrf_pch                 precharge pfet and a long-channel keeper on one half bitline
mrf_latch               set-dominant SR latch of the two half bitlines, reset by the phase
                        generator, with its output gate on vdd
mrf_hdr                 four hvt pfet header segments, a vvdd discharge nfet, 10 pF of MIM
                        decoupling on vvdd
mrf_phase               the phase lines, precharge lines and latch resets from clk, with run
                        latched per phase and a replica of the input path as the phase delay
mrf_seq                 the power-down sequencer, synthesised SystemVerilog on vdd
======================  =========================================================================

The unit that is drawn is the half column (mrf_halfcol): 8 cells, two mrf_pch and two mrf_latch,
8.5 x 52.9 um. The rest of the macro exists as netlists only.

Pins
----

=========  =====  =======  ========================================================================
Pin        Dir    Width    Function
=========  =====  =======  ========================================================================
clk        in     1        200 MHz, high is phase A, low is phase B
we_a/b     in     16 + 16  column write enables
wd_a/b     in     16 + 16  row write data
re_a/b     in     16 + 16  row read enables
rd_a/b     out    16 + 16  column read data, 1 when an enabled row holds or is being written with 1
sleep      in     1        power-down request, sampled by the rising edge of clk, changing only
                           while clk is high
rst_n      in     1        sequencer reset, asserted asynchronously, leaves the macro asleep
ready      out    1        high while awake with outputs valid
vdd, vss   supply          1.7 V to 1.9 V, -40 C to 105 C
=========  =====  =======  ========================================================================

Every pin is on vdd. The subcircuit ``mrf_top`` (``netlist/mrf_top.spice``) takes them in the order
vdd, vss, clk, rst_n, sleep, we_a0 to we_a15, wd_a, re_a, we_b, wd_b, re_b, rd_a, rd_b, ready.

Operation and timing
--------------------

Same-phase write and read
~~~~~~~~~~~~~~~~~~~~~~~~~

Port A inputs change within 0.2 ns after the rising edge of clk and are held for a whole cycle.
The phase line ph_a rises after a replica of the input path (an input buffer and an mrf_wdrv on a
dummy line), so data, enables and selects have settled before any wordline opens. The read
wordlines and the write wordline of a written column then rise together, the enabled rows pull
their half bitline down through the stored or the bypass branch, and the latch sets rd_a. rd_a
holds through phase B until the latch reset at the start of the next phase A. Port B works the
same way from the falling edge.

.. image:: wtr_ss.png
   :alt: same-phase write and read at ss

The figure is the wtr bench at ss 1.7 V -40 C (``make curves``, run ``signoff sim signoff/mrf.toml
wtr --corner ss --at vdd=1.7,1.8,1.9``) on the extracted half column, in the cycle that writes a 1
into row 3 while row 3 is read. The half bitline is row 3's, inside the drawn half column.

=====================================================  =============  ===========================
Timing                                                 Value          Condition
=====================================================  =============  ===========================
clock period                                           5 ns           4 ns met at ss (stretch)
inputs valid after their clock edge                    0.2 ns at most held for a cycle
write data at the pin to rd, same phase                1.744 ns       ss, limit 2.0 ns
setup inside the macro, settled input to wordline      119.8 ps       ff, the smallest corner
rd_a valid                                             to the next    latch reset of phase A
                                                       phase A
sleep                                                  changes only   sampled by the rising edge
                                                       while clk high
first access after wake                                15 ns          after the edge that samples
                                                                      sleep low
=====================================================  =============  ===========================

Sleep entry and wake-up
~~~~~~~~~~~~~~~~~~~~~~~

The sequencer steps through power-down and wake-up on clk. While run is low no phase runs, every
bitline precharges and every latch is held in reset. clamp holds every wordline low through the
header's off time.

==========  =========================  ==========================================================
Step        After the sampling edge    Action
==========  =========================  ==========================================================
Entry 0     0                          ready and run low; the phase A under way completes
Entry 1     5 ns                       clamp high, rel low (rd held until here)
Entry 2     10 ns                      all segments off, dis high, the sequencer's clock held
Wake 0      0                          dis low, segment 0 on
Wake 1      5 ns                       segment 1 on, slow gate edge
Wake 2      10 ns                      segments 2 and 3 on, slow gate edges, clamp low
Wake 3      12.5 ns                    run high, at the falling edge
Wake 4      15 ns                      rel and ready high, the first phase A runs
==========  =========================  ==========================================================

A sleep request of one or two cycles abandons the entry before the segments turn off and wakes
from the step reached. rst_n puts the sequencer asleep from any step.

.. image:: wake_tt.png
   :alt: wake-up with vvdd, supply current and the sequencer's steps

The figure is the sleep bench at tt 1.8 V 27 C (``signoff sim signoff/mrf.toml sleep --corner
tt``), whole macro with the extracted half column, around the edge that samples sleep low.

Electrical characteristics
--------------------------

Every figure below comes from one CI run (``.ci/run`` on a clean clone, which runs ``signoff run
signoff/mrf.toml`` and ``signoff run signoff/halfcol.toml``) at tt 1.8 V 27 C, ss 1.7 V -40 C and
ff 1.9 V 105 C. Every transistor bench simulates the half column from its extracted layout
(capacitance only) and the rest of the macro from its netlists, with wire loads taken from that
extraction. Only the limit's corner is judged where a corner is named.

CHARACTERISTICS_TABLE

Mismatch
~~~~~~~~

The wtr and droop rows run three fixed-seed mismatch samples in CI, and the snm row a hundred.
The whole-macro pattern ran under two fixed-seed samples at ss and at ff (``make mismatch``, outside
CI) on the same netlists. Every device of the cells, drivers, precharge and latches is drawn from the
kit's mismatch models.

==============================================  ============  =========  =========  ===============
Figure                                          Limit         ss         ff         Run
==============================================  ============  =========  =========  ===============
write data to rd, worst of 3 samples (ns)       2.0 at ss     MM_WTR                CI
column reads and clear, 3 samples (bits)        0 at ss       MM_COL                CI
bitline droop, worst of 3 samples (mV)          150 at ff                MM_DROOP   CI
bitline dip of a written row, worst of 3 (mV)   150 at ff                MM_DIP     CI
hold SNM, worst of 100 samples, 1.7 V 105 C     200 mV        MM_SNM mV             CI
pattern read back wrong, 2 samples (bits)       0             0          0          make mismatch
cells checked by the pattern, 2 samples         256           256        256        make mismatch
setup margin, smallest of 2 samples (ps)        100           314.3      114.1      make mismatch
==============================================  ============  =========  =========  ===============


Crossings of process, supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block benches ran once at each crossing below (``make crossings``, outside CI) on the same
netlists and the extracted half column. The last two rows set the MIM capacitors' corner against
the transistors' corner. The SNM column is the nominal cell, without mismatch.

============  ============  =====  ======  ======  ======  ======  ======  ======  ======
Crossing      Process       vdd V  Temp C  wtr ns  Errors  Droop   Dip mV  hdr mA  SNM mV
                                                          mV
============  ============  =====  ======  ======  ======  ======  ======  ======  ======
Limit                                      2.0     0       150     150     10      200
ff_1v7_hot    ff            1.7    105     1.175   0       1.61    61.6    6.30    634.6
ff_1v9_cold   ff            1.9    -40     0.882   0       1.55    50.4    9.37    735.1
ss_1v7_hot    ss            1.7    105     1.766   0       2.10    80.4    5.92    681.9
sf_1v7_cold   sf            1.7    -40     1.412   0       1.92    59.8    6.39    581.9
fs_1v7_cold   fs            1.7    -40     1.406   0       1.63    42.2    7.57    748.7
sf_1v9_hot    sf            1.9    105     1.141   0       2.00    70.7    7.68    669.6
fs_1v9_hot    fs            1.9    105     1.210   0       1.79    71.7    6.86    720.4
ff_cap_high   ff, MIM high  1.9    105     0.989   0       1.63    62.4    7.93    677.3
ss_cap_low    ss, MIM low   1.7    -40     1.744   0       1.97    55.6    6.01    665.3
============  ============  =====  ======  ======  ======  ======  ======  ======  ======

The whole-macro sleep bench at ff 1.9 V -40 C, where the header's inrush is largest, met every
row: sleep current 0.075 uA, no bit lost, wake-up 16.0 ns, largest wake step 8.29 mA (limit 8.5),
settled within 1.0 %.

.. image:: wtr_supply.png
   :alt: write-to-read against corner and supply

Extracted half column against its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half column's schematic carries no wire of its own, because its wire is in the extraction,
so the difference below is the drawn wiring and junctions. Both runs use the wtr bench at ss
1.7 V -40 C with the same drivers, phase generator and other half column: the extracted one is
``signoff sim signoff/mrf.toml wtr --corner ss``, the schematic one ``signoff sim
sweeps/schematic.toml wtr`` (``make curves``).

===================================================  ==========  =========  ========
Figure at ss                                         Schematic   Extracted  Limit
===================================================  ==========  =========  ========
write data to rd, same phase (ns)                    1.374       1.744      2.0
column reads and clear, wrong (bits)                 0           0          0
===================================================  ==========  =========  ========

The droop bench sets its initial conditions on the extracted half column's own node names, so it
runs on the extracted layout only. The whole-macro benches were not rerun on the schematic after
the half column was drawn. The figures from before, on the first-cut wire estimates, are in the
design notes.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

MODEL_TABLE

Sleep current by block
----------------------

SLEEP_TABLE

Area
----

Only the half column is drawn. It measures 8.5 x 52.9 um (449.5 um\ :sup:`2`), 56.2 um\ :sup:`2`
a bit, of which the 8.2 x 4.65 um cell is 38.1 um\ :sup:`2`. The 32 half columns of the array
come to about 14,400 um\ :sup:`2` before the drivers, the phase generator, the header and the
sequencer, which are not drawn. The picture is ``make plot`` from ``make layout``.

.. image:: mrf_halfcol_layout.png
   :alt: the drawn half column

Using the model and the netlists
--------------------------------

The transistor view is a set of SPICE netlists for ngspice with the sky130A models. A deck includes
``netlist/mrf_top.spice`` and the levels below it (``mrf_array``, ``mrf_col``, ``mrf_halfcol``,
``mrf_phase``, ``mrf_ctrl``) and the six leaf cells in ``cells/``, and instantiates ``mrf_top``
with the pin order above. The sequencer runs inside ``mrf_ctrl`` through ngspice's co-simulation
with Icarus Verilog, from ``build/rtl/mrf_seq.vvp`` (``make rtl``). ``mrf_ctrl`` names it as
``$ROOT/build/rtl/mrf_seq.vvp``, which signoff fills in, so a plain ngspice run must put in the path. ``benches/sleep.sp`` and ``benches/pattern.sp`` are complete examples. The drawn
half column's GDS is ``build/layout/mrf_halfcol.gds`` (``make layout``). The flow's routed
sequencer and its cell list come from ``flow/run.sh``.

The logic view is ``model/mrf_model.sv``, a real-number SystemVerilog model with the pins of the
macro and ``rtl/mrf_seq.sv`` inside it. Every delay, current and energy is a parameter, and its
defaults are the tt figures of the model bench. For another corner, take the parameter file that
the model bench writes into its run folder, ``mrf_model_parameters.svh`` (``signoff sim
signoff/mrf.toml model --corner ss``), and compile with it::

    iverilog -g2012 -o sim.vvp build/signoff/mrf.sim.model/spec/model/ss/mrf_model_parameters.svh \
        testbench.sv model/mrf_model.sv rtl/mrf_seq.sv

with the model instantiated as ``mrf_model #(`MODEL_PARAMETERS) dut (...)``. The model holds the
array in ``mem``, the phases in ``ph_a`` and ``ph_b``, the half bitlines in ``bl_a_top`` and its
siblings, the supply current in ``idd_ma`` and the energy in ``energy_pj``. It does not simulate
the sag of vvdd, so its write-to-read reads 10 % fast against the transistors (below), and its
sleep current leaves out the sequencer's cells. ``verif/`` holds the sequencer's self-checking
bench around it.
