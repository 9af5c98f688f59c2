Write-to-read notes
===================

The same-phase write-to-read is timed from write data that changes at the clock edge, the
earliest time that the pins allow. rd is timed by the clock, not by the data: the wordlines wait
for the latest data that the pins allow (0.2 ns after the edge), so data that comes earlier only
waits longer, and the figure from the data is longest when the data comes first. The wtr deck
therefore launches cycle 1 at the clock edge and prints ``delay_ns`` from the data and
``clk_to_rd_ns`` from the clock, which differ only by the data's 50 % point. Cycle 6 writes a 1
into the same row with the pins at 0.2 ns, prints ``delay_late_ns`` and adds its edges to
``setup_ps``. rd carries 10 fF of pin and, in ``mrf_col``, 11.2 fF of route to the macro edge.

Path at ss
----------

Edges after the rising clk edge in cycle 1 of the wtr deck at ss 1.7 V -40 C, extracted half
column with the kit's cells from their extraction (``signoff sim signoff/halfcol.toml wtr --corner
ss``, waveforms read from the run's ``wtr.raw``):

==================================  =============  =============
Edge (50 % unless noted)            Before         After
==================================  =============  =============
wd_a3 at 90 %                       362 ps         363 ps
wd_a_n3 at 10 %                     465 ps         463 ps
ph_a                                991 ps         787 ps
rwl_a3, wwl_a                       1,244 ps       1,040 ps
half bitline (bl_a_top)             1,586 ps       1,398 ps
rd_a                                2,111 ps       1,733 ps
==================================  =============  =============

"Before" is the design at the start of this work, with the route in place and the data at the
edge. "After" was run before port B's delay resistor went to 10 um and segment 1's gate driver to
L 0.7. With both, the CI run gives 1.751 ns (``signoff run signoff/halfcol.toml``); the same deck
with the L 0.5 driver gives 1.740 ns. The deck starts its header share from rest, and the slower
gate of segment 1 costs these 12 ps in it, which we take to be that gate still settling in the
first cycles, since the header is static once awake. This was not traced further. The phase now opens 204 ps earlier, and the latch with the route takes 335 ps from the half
bitline to rd instead of 525 ps. The bitline stage is 358 ps, 16 ps more than before, from the
larger set pfets and the matched wire on bl_top.

Phase delay
-----------

The input window is a fixed 0.2 ns at every corner, while a replica of gates scales by about 1.6
from ff to ss. With the replica of the input path (a buffer, a NAND2 and an ``mrf_wdrv`` into a
dummy row) port A kept 202 ps of setup at ff in the pattern and 243 ps in the wtr deck, while the
wordlines opened 0.58 ns after the latest data had settled at ss.

Each phase now waits on an RC instead: the gated clock drives an n-diffusion resistor
(``sky130_fd_pr__res_generic_nd``, 0.42 x 13 um, about 3.7 kOhm) into the gate of a 2 x 3 um
nfet, followed by an inverter. The diffusion resistor's +0.14 %/K offsets its high-resistance
corner, so the RC node crosses half the supply 0.185 ns after the gate at ss -40 C and 0.206 ns
at ff 105 C. The gates around it still scale, the inverter most, because its input edge is slow.
The enables now take clk itself, so that the RC is the later input of the phase driver at every
corner.

==============================  ==========  ==========
Setup inside the macro          ss          ff
==============================  ==========  ==========
wtr deck, extracted, before     481.6 ps    242.9 ps
wtr deck, extracted, after      282.8 ps    165.9 ps
==============================  ==========  ==========

Design failures
---------------

Write-to-read timed from the latest launch
   The wtr deck launched the write data 0.2 ns after the clock edge and timed the row from there,
   so every ps of launch came off the figure. From a launch at the edge, with the route to the
   macro edge, the extracted half column read 2.111 ns at ss against the 2.0 ns limit. The deck
   now launches cycle 1 at the edge, and a project row of ``signoff/halfcol.toml`` holds the
   figure to 1.85 ns.

Latch waiting for the bitline
   The set pfets of ``mrf_latch`` were minimum svt devices against a clear stack of three nfets,
   so x rose only once the half bitline had fallen to about 0.32 V at ss. The extracted bitline
   falls slowly there, and the latch took 0.48 ns from the bitline at 50 % to rd. The set pfets
   are now lvt at 1.68 / 0.35 um, which trips x near 0.58 V, the nand's nfets are 1.26 um, and
   the output pfet is svt with its source on vvdd (hvt on vdd before), so it leaks nothing in
   sleep. With the data-driven bitline of the ss run as a stimulus, the latch alone went from
   0.450 to 0.265 ns into 23 fF.

Phase held by the enable
   With the RC in place the phase still opened late at ss, because ``en_a`` came from the
   buffered clock through an and2 and rose at 0.445 ns, after the RC's inverter (0.258 ns). The
   enables now take clk directly. ``clk_e`` is kept for the run latches, which must close after
   the edge that starts a phase.

RC with no capacitance
   The first RC had the nfet's drain, not its gate, on the RC node, so the node saw only a
   junction and the phase opened too early (41.9 ps of setup at ff). The gate is now on the node.

Pattern stopped by its initial conditions
   A pattern run on the latch's new schematic, before the layout was redrawn, stopped at its
   first line: the stimulus sets the cells of the drawn half column by ``.ic``, and a layout
   that no longer matches its schematic loses those net names. Both were changed together
   after that.

Wake step at ff 1.9 V -40 C
   The whole-macro sleep bench at this crossing peaked at 8.72 mA in the second wake step, over
   the project's 8.5 mA row (header 2.51 mA, periphery 6.21 mA, against 2.39 and 5.90 mA before).
   Without the replica rows of the old phase generator, vvdd carries less capacitance and ramps
   faster when segment 1 opens. The nfet that pulls segment 1's gate down went from L 0.5 to
   0.7 um, and the same crossing then peaked at 7.44 mA with the wake-up unchanged at 15.9 ns
   (``signoff sim sweeps/mrf_sweeps.toml sleep --corner ff_1v9_cold``, 10.6 CPU minutes).
