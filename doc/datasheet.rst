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
mrf_latch               set-dominant SR latch of the two half bitlines with lvt set pfets, reset
                        by the phase generator, with its output gate on vdd and rd driven from vvdd
mrf_hdr                 four hvt pfet header segments (2,820 um), a vvdd discharge nfet, 5.5 pF
                        of MIM decoupling on vvdd
mrf_phase               the phase lines, precharge lines and latch resets from clk, with run
                        latched per phase and an n-diffusion RC as the phase delay
mrf_seq                 the power-down sequencer, synthesised SystemVerilog on vdd
======================  =========================================================================

The unit that is drawn is the half column (mrf_halfcol): 8 cells, two mrf_pch and two mrf_latch,
8.5 x 52.9 um. The rest of the macro exists as netlists only.

Pins
----

=========  ======  =======  ========================================================================
Pin        Dir     Width    Function
=========  ======  =======  ========================================================================
clk        in      1        200 MHz, high is phase A, low is phase B
we_a/b     in      16 + 16  column write enables
wd_a/b     in      16 + 16  row write data
re_a/b     in      16 + 16  row read enables
rd_a/b     out     16 + 16  column read data, 1 when an enabled row holds or is being written with 1
sleep      in      1        power-down request, sampled by the rising edge of clk, changing only
                            while clk is high
rst_n      in      1        sequencer reset, asserted asynchronously, leaves the macro asleep
ready      out     1        high while awake with outputs valid
vdd, vss   supply           1.7 V to 1.9 V, -40 C to 105 C
=========  ======  =======  ========================================================================

Every pin is on vdd. The subcircuit ``mrf_top`` (``netlist/mrf_top.spice``) takes them in the order
vdd, vss, clk, rst_n, sleep, we_a0 to we_a15, wd_a, re_a, we_b, wd_b, re_b, rd_a, rd_b, ready.

Operation and timing
--------------------

Same-phase write and read
~~~~~~~~~~~~~~~~~~~~~~~~~

Port A inputs change within 0.2 ns after the rising edge of clk and are held for a whole cycle.
The phase line ph_a rises after an RC delay whose time holds across corners (an n-diffusion
resistor into an nfet gate), so data, enables and selects have settled before any wordline opens
even when they change at the end of their 0.2 ns window. The read
wordlines and the write wordline of a written column then rise together, the enabled rows pull
their half bitline down through the stored or the bypass branch, and the latch sets rd_a. rd_a
holds through phase B until the latch reset at the start of the next phase A. Port B works the
same way from the falling edge.

.. image:: wtr_ss.png
   :alt: same-phase write and read at ss

The figure is the wtr bench at ss 1.7 V -40 C (``make curves``, run ``signoff sim signoff/mrf.toml
wtr --corner ss --at vdd=1.7,1.8,1.9``) on the extracted half column, in the cycle that writes a 1
into row 3 while row 3 is read, with the write data changing at the clock edge. The half bitline
is row 3's, inside the drawn half column.

===========================================  ==================  =================================
Timing                                       Value               Condition
===========================================  ==================  =================================
clock period                                 5 ns                4 ns met at ss (stretch row)
inputs after their clock edge                at most 0.2 ns      held for a whole cycle
clock edge to rd, same phase                 1.751 ns            ss, data at the edge, limit
                                                                 2.0 ns (halfcol configuration)
settled inputs to the first wordline         164.3 ps            ff, the smallest of the corners
rd_a valid                                   to the next phase   until its latch reset
                                             A
sleep after the rising edge of clk           0.1 to 2.0 ns       the window the flow times
rst_n release after the rising edge of clk   0.1 to 2.0 ns       recovery and removal
first access after wake                      15 ns               after the edge that samples
                                                                 sleep low
===========================================  ==================  =================================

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

Unless another run is named, every figure below comes from one CI run (``.ci/run`` on a clean
clone, which runs ``signoff run signoff/mrf.toml`` and ``signoff run signoff/halfcol.toml``) at tt
1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C. Every transistor bench simulates the half column
from its extracted layout (capacitance only) and the rest of the macro from its netlists, with wire
loads taken from that extraction; the snm bench is one schematic cell and the hdr bench the
schematic header. Only the limit's corner is judged where a corner is named.

=====================================================  ==================  ======  ======  ======
Row (unit)                                             Limit               tt      ss      ff
=====================================================  ==================  ======  ======  ======
**Function, whole macro, pattern at 200 MHz**
read back wrong (bits)                                 0                   0       0       0
cells set, read as 1, cleared, read as 0               at least 256        256     256     256
read back wrong at 250 MHz, stretch (bits)             0 at ss                     0
setup inside the macro, input to wordline (ps)         at least 100 at     217.5   290.1   163.6
                                                       ss and ff
vvdd below vdd, largest drop (mV)                      at most 85 at ss    72.4    61.4    79.5
active power (mW)                                      at most 6 at tt     5.68    4.88    7.44
**Column, wtr bench, write data at the clock edge**
write data at the pin to rd, same phase (ns)           at most 2.0 at ss   1.334   1.707   1.123
column reads and clear read wrong (bits)               0 at ss                     0
**Column, droop bench, all 16 rwl high**
bitline fall below vvdd, no bit set (mV)               at most 150 at ff                   0.387
bitline overshoot above vvdd, no bit set (mV)                                              163.9
bitline dip from a 1 written into a row not read (mV)  at most 150 at ff                   132.2
bitline fall in a same-phase clear (mV)                at most 150 at ff                   18.5
**Column, stack bench**
read stack against its keeper, bitline at vdd/2        at least 5 at ss            10.12
keeper against 16 off branches, bitline at 0.95 vdd    at least 10 at ff                   9,220
read wordline to rd, sigma of 30 samples (ps)          at most 37 at ss            21.7
**Cell, snm bench**
hold SNM, worst of 100 samples, 1.7 V 105 C (mV)       at least 200        624.3
**Power-down, sleep bench, whole macro**
supply current, data retained (uA)                     at most 4 at ff,    0.077   0.074   0.390
                                                       stretch 2
last cycle against the one before (%)                  at most 5           1.17    1.22    1.29
bits lost over power-down and wake-up                  0 at ff             0       0       0
rd of the last reads held until rel falls (bits)       0                   0       0       0
wake-up to the first correct read (ns)                 at most 25          16.3    16.6    16.1
supply inrush, largest wake step (mA)                  at most 10, each    6.52    5.21    6.82
                                                       step at most 8.5
**Header, hdr bench, 10 pF load**
inrush of the wake steps (mA)                          at most 10          6.84    5.82    6.06
**Model, model bench**
write-to-read, model against transistors (%)           at most 15 at tt,   3.37    4.21
                                                       5 at tt and ss
write-to-read of the model (ns)                        at most 2.0 at ss   1.290   1.635
read wordline to half bitline, bypass (ns)             at most 0.35 at ss  0.287   0.337
**Sequencer, Icarus and the stock flow (no corner)**
sequencer bench around the model, failures             0                   0
outputs unknown after reset                            0                   0
routed, violations                                     0                   0
setup slack, slow Liberty corner, 5 % derate (ns)      at least 0          0.100
hold slack, slow Liberty corner (ns)                   at least 0          0.209
setup slack, fast Liberty corner (ns)                  at least 0          0.314
hold slack, fast Liberty corner (ns)                   at least 0          0.053
clock-gating setup at the root OR gate (ns)            at least 0          0.100
clock-gating hold at the root OR gate (ns)             at least 0          0.066
inputs that the clk pin drives                         exactly 1           1
=====================================================  ==================  ======  ======  ======

The wtr figures at tt and ff are not judged: they come from ``make curves`` (``signoff sim
signoff/mrf.toml wtr --corner C --at vdd=1.7,1.8,1.9``, at 1.8 and 1.9 V). The wtr deck also
writes a 1 with the data at 0.2 ns after the edge, the latest time, which leaves the least time for
the data to settle and gives the setup margin of the deck. The sequencer's figures are logic and
Liberty results, not transistor ones: the sequencer bench runs the model at its default tt delays,
and the flow times the routed netlist with its extracted wiring at the kit's ss_n40C_1v60 and
ff_n40C_1v95 Liberty (the kit has no ss view at 1.7 V).

The drawn half column alone, from ``signoff run signoff/halfcol.toml`` in the same CI run, with
the kit's standard cells also taken from their extraction:

==============================================  ==================================================
Figure                                          Value
==============================================  ==================================================
area                                            430.8 um\ :sup:`2`, 8.5 x 50.7 um
DRC, KLayout deck and Magic's full rules        no violation (antenna rules not run), also in the
                                                three-column array
LVS against ``netlist/mrf_halfcol.spice``       184 transistors and 64 ports match (array: 552
                                                and 80)
write data at the clock edge to rd at ss (ns)   1.751, limit 2.0, project row 1.85
write data at 0.2 ns to rd at ss (ns)           1.521
==============================================  ==================================================

Mismatch
~~~~~~~~

The wtr and droop rows run three fixed-seed mismatch samples in CI, the stack bench thirty and the
snm row a hundred. The whole-macro pattern ran under two fixed-seed samples at ss and at ff
(``make mismatch``, outside CI, 103.5 CPU minutes for the four runs) on the same netlists, before
the gate driver of header segment 1 went to L 0.7 (the pattern keeps the header on). Each sample
loads the kit's mismatch models with its own fixed seed.

==============================================  ============  ===========  ========  =============
Figure                                          Limit         Corner       Worst     Run
==============================================  ============  ===========  ========  =============
write data to rd, 3 samples (ns)                2.0           ss           1.717      CI
column reads and clear, 3 samples (bits)        0             ss           0          CI
bitline fall below vvdd, 3 samples (mV)         150           ff           0.548     CI
bitline dip of a written row, 3 samples (mV)    150           ff           133.9     CI
bitline fall in a clear, 3 samples (mV)         150           ff           20.1       CI
read wordline to rd, sigma of 30 samples (ps)   37            ss           21.7       CI
hold SNM, 100 samples (mV)                      200           1.7 V 105 C  624.3     CI
pattern read back wrong, 2 samples (bits)       0             ss, ff       0         make mismatch
cells checked by the pattern, 2 samples         256           ss, ff       256       make mismatch
setup margin, 2 samples (ps)                    100           ss           276.2     make mismatch
setup margin, 2 samples (ps)                    100           ff           154.9     make mismatch
==============================================  ============  ===========  ========  =============

Crossings of process, supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block benches ran once at each crossing below (``make crossings``, outside CI, 52.2 CPU
minutes with the whole-macro sleep run) on the same netlists and the extracted half column. The
last two rows set the MIM capacitors' and resistors' corner against the transistors' corner. The
SNM column is the nominal cell, without mismatch. The hdr column was rerun after the gate driver of
header segment 1 went to L 0.7 (``signoff sim sweeps/mrf_sweeps.toml hdr --corner C``); the other
benches do not switch the header. Every row is met. The header's largest inrush is 8.31 mA at
ff 1.9 V -40 C.

============  ============  =====  ======  ======  ======  ======  ======  ======  ======  ======
Crossing      Process       vdd V  Temp C  wtr ns  Errors  Fall    Dip mV  Clear   hdr mA  SNM mV
                                                           mV              mV
============  ============  =====  ======  ======  ======  ======  ======  ======  ======  ======
Limit                                      2.0     0       150     150     150     10      200
ff_1v7_hot    ff            1.7    105     1.276   0       -0.09   108.3   10.7    5.39    634.6
ff_1v9_cold   ff            1.9    -40     1.014   0       -0.16   128.1   24.1    8.31    735.1
ss_1v7_hot    ss            1.7    105     1.825   0       -2.81   75.1    0.4     5.25    681.9
sf_1v7_cold   sf            1.7    -40     1.432   0       -0.60   86.6    4.1     6.00    581.9
fs_1v7_cold   fs            1.7    -40     1.434   0       -0.93   63.0    -0.4    6.84    748.7
sf_1v9_hot    sf            1.9    105     1.286   0       0.42    116.9   18.1    6.73    669.6
fs_1v9_hot    fs            1.9    105     1.316   0       -1.55   99.2    0.5     5.85    720.4
ff_cap_high   ff, MIM high  1.9    105     1.173   0       0.29    108.3   9.0     6.80    677.3
ss_cap_low    ss, MIM low   1.7    -40     1.679   0       -1.21   66.8    0.2     5.61    665.3
============  ============  =====  ======  ======  ======  ======  ======  ======  ======  ======

The keeper rows hold at every crossing: the stack carries at least 9.6 times the keeper's current
(sf 1.9 V 105 C) and the keeper at least 4,400 times the leakage of 16 off branches. The wtr deck's
setup margin is smallest at ff 1.9 V -40 C, 125.2 ps, where the RC is 19 % shorter than at ff
105 C while the gates are faster too. The slowest write-to-read is ss 1.7 V 105 C, 1.825 ns with the
kit's cells from their netlists: the RC is 22 % longer there than at ss -40 C, and the phase opens
later. The half column's own configuration, with the kit's cells from their extraction, was not run
at that crossing.

The whole-macro sleep bench at ff 1.9 V -40 C, where the header's inrush is largest, met every
row once segment 1's gate driver went to L 0.7 (``signoff sim sweeps/mrf_sweeps.toml sleep --corner
ff_1v9_cold``): sleep current 0.072 uA, no bit lost, wake-up 15.9 ns, largest wake step 7.44 mA
(limit 8.5), settled within 1.2 %. Before that change it peaked at 8.72 mA in the second step.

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
write data at the clock edge to rd (ns)              1.437        1.708      2.0
column reads and clear, wrong (bits)                 0            0          0
===================================================  ==========  =========  ========

The droop bench sets its initial conditions on the extracted half column's own node names, so it
runs on the extracted layout only. The whole-macro benches were not rerun on the schematic after
the half column was drawn.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's write-to-read is the sum of its stages, each characterised by a block bench at the
corner (``model`` bench, section "Using the model and the netlists"). Every block bench takes vvdd
through the same one-column share of the header as the wtr deck, and the bitline stage comes from
the column with its drawn half. The transistors' figure is the whole-column wtr deck on the
extracted half column at the same corner, run by the same bench, with the write data at the clock
edge in both.

==========================================  ========  ========  ==========
Figure                                      tt        ss        Limit
==========================================  ========  ========  ==========
clk to ph_a, RC phase delay (ns)            0.607     0.747
ph_a to the read wordline (ns)              0.184     0.238
read wordline to half bitline, bypass (ns)  0.287     0.337     0.35 at ss
half bitline to rd, drawn latch (ns)        0.212     0.313
write-to-read, model (ns)                   1.290     1.635     2.0 at ss
write-to-read, transistors (ns)             1.335     1.707
model against transistors (%)               3.37      4.21      15 at tt,
                                                                5 at tt
                                                                and ss
==========================================  ========  ========  ==========

Every stage of the model still reads a few percent fast, the latch stage most. In the wtr deck the
phase generator, the drivers and the column share one header share, so vvdd sits 45 to 75 mV low
through the read, while each block deck loads its share with its own block alone (model notes).
Fault F2 (the keeper at minimum length) moves the bitline stage at ss to 0.424 ns and the model's
write-to-read to 1.755 ns, so it fails the bitline row but not the write-to-read row.

Sleep current by block
----------------------

In sleep the header is off and vvdd is discharged, so the supply current is the leakage of what
stays on vdd and the sequencer's own share. The sleep bench reads the transistors' current over the
last whole clock cycle before wake, once it has settled, and adds the sequencer from the kit's
Liberty, because the co-simulated sequencer draws no current. The sequencer's share is a Liberty
estimate (``benches/seq_share.py``) of the routed netlist's 43 cells, at the Liberty corner nearest
each corner (ff_100C_1v95 for ff), with the energy of the OR gate's clk input at 200 MHz.

=========================================  =======  =======  =======  =========
Share (nA)                                 tt       ss       ff       Budget
=========================================  =======  =======  =======  =========
transistors, whole macro (extracted)       71.0     69.0     93.8
sequencer (Liberty estimate)               6.3      5.5      296.0
total, ``idd_ua``                          77.4     74.5     389.8    4,000
=========================================  =======  =======  =======  =========

The transistors' share was split by block once, at ff on the schematic before the half column
was drawn, with each block's vdd pin fed through its own 0 V source in a scratch copy of the
netlists (integration notes, section "Sleep current"): 256 cells 30.3 nA, the wells of the 64 row
and column wordline drivers 44.1, the header and its drivers 10.3, the sequencer's output buffers
4.3, the wells of the phase generator's drivers 2.9 and the output stages of the 32 latches 2.6
(94.6 nA in all). The sequencer's leakage at ff 105 C is about four fifths of the figure, and the
whole stays at a fifth of the 2 uA stretch row.

Area
----

Only the half column is drawn. It measures 8.5 x 50.7 um (430.8 um\ :sup:`2`), 53.8 um\ :sup:`2`
a bit, of which the 8.2 x 4.65 um cell is 38.1 um\ :sup:`2`. The 32 half columns of the array
come to about 13,800 um\ :sup:`2` before the drivers, the phase generator, the header and the
sequencer, which are not drawn. Three half columns abut at the 8.2 um pitch with no DRC error
(``mrf_halfcol_x3``, 1,261.9 um\ :sup:`2`). The picture is ``make plot`` from ``make layout``.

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
defaults are the tt figures of the model bench before the phase generator and the latch were
redesigned; the sequencer bench runs on them. For the present design at any corner, take the
parameter file that the model bench writes into its run folder, ``mrf_model_parameters.svh`` (``signoff sim
signoff/mrf.toml model --corner ss``), and compile with it::

    iverilog -g2012 -o sim.vvp build/signoff/mrf.sim.model/spec/model/ss/mrf_model_parameters.svh \
        testbench.sv model/mrf_model.sv rtl/mrf_seq.sv

with the model instantiated as ``mrf_model #(`MODEL_PARAMETERS) dut (...)``. The model holds the
array in ``mem``, the phases in ``ph_a`` and ``ph_b``, the half bitlines in ``bl_a_top`` and its
siblings, the supply current in ``idd_ma`` and the energy in ``energy_pj``. It does not simulate
the sag of vvdd, so its write-to-read reads a few percent fast against the transistors, and its
sleep current leaves out the sequencer's cells. ``verif/`` holds the sequencer's self-checking
bench around it.
