Layout notes
============

The half column ``mrf_halfcol`` is drawn by ``layout/mrf_halfcol.tcl``, a Magic script that places
the kit's device generators and paints straight wires between them. There is no router. ``make
layout`` writes ``build/layout/mrf_halfcol.gds``, and ``make plot`` redraws
``doc/mrf_halfcol_layout.png`` from it. Every generated device is flattened into the top cell, so
the GDS holds one cell and none of its contents can be taken for a schematic cell of the library.

Floor plan
----------

The column pitch is 8.2 um, and the block measures 8.5 x 53.7 um with the shared vss lines on its
edges. Port A is drawn left of the centre line and port B is its mirror image, in the cells and in
the periphery alike.

* The eight cells are stacked at one pitch of 4.65 um, row 0 at the top, each 8.2 x 4.65 um.
* Below row 7, at the end that meets the other half column, the periphery is 15.8 um tall. From
  the cells down it holds the two latch output stages, the two latch cores, and the two
  precharge and keeper groups.
* The block is 456.7 um\ :sup:`2`, 57.1 um\ :sup:`2` per bit, of which 38.1 um\ :sup:`2` is the cell
  itself.

================  =============================================================================
Layer             What runs on it
================  =============================================================================
li                device terminals, short links inside a cell, tap contacts
met1              q and qb bars across each cell, the bitline jumper of each read stack, vss rails
                  at every cell boundary, the routing tracks of the periphery
met2              along the column: rbl at \|x\| 1.48 um, wwl_n at 2.24, wwl at 2.78, vdd at 0 and
                  vss at 4.1 (on the column edge, so a neighbouring column can share it), and short
                  stubs up to met3
met3              across the column: wd, wd_n and rwl of each port (six tracks a cell), and in the
                  periphery pch_a_n, pch_b_n, rst_a, rst_b, rel and vvdd
================  =============================================================================

In the periphery the write wordlines step out to \|x\| 3.4 and 3.7 um and run through to the
bottom edge, so the other half column can continue them. bl_bot enters at the bottom at \|x\|
1.48 um, in line with the bitline above, and rd leaves at the bottom at \|x\| 2.02 um. Every port
of the subcircuit is labelled on its metal in the top cell.

Cell
----

* The read stack of a port is one strip of four devices with a bitline contact at each end: the
  data device on q, the select on wwl_n, the select on wwl and the data device on wd. A met1 jumper
  joins the two bitline contacts and carries the via to the bitline.
* The foot is drawn as two 0.42 um fingers under the shared node of the two selects. The schematic
  has one 0.84 um device, and LVS merges the fingers into it.
* Each data device and its select share uncontacted diffusion, as the schematic intends. The
  generator draws a contact there, and the script erases it with its li. The two selects share
  contacted diffusion with the foot.
* The write access devices sit above the stack. Their gates share poly pads with the wwl select,
  so one wwl line reaches all three.
* The two hvt pull-ups sit in the n-well on the centre line, and q and qb cross the cell as met1
  bars at two heights. Port A has its storage nfet beside its wd access device and port B beside
  its wd_n access device, so the storage core is mirrored in outline but not device for device.

The generators need a gate pitch of 0.54 um for two pads on the same side, which leaves 0.39 um of
diffusion between gates, and each data device has its own contacted drain at an end of the
strip. The extracted junctions of one port's read stack therefore differ from the schematic's
estimates (``signoff extract signoff/halfcol.toml mrf_halfcol``, extracted layout against
``cells/mrf_cell.spice``):

====================  =======================  =======================
Node                  Schematic                Extracted
====================  =======================  =======================
rbl, per cell         0.160 um2, 1.68 um       0.319 um2, 3.36 um
nqa and nwa, each     0.102 um2, 0.42 um       0.202 um2, 1.88 um
nfa                   0.305 um2, 3.26 um       0.328 um2, 3.24 um
====================  =======================  =======================

Wells and taps
--------------

* There are two n-wells. The vdd well is a 1.7 um stripe along the centre of the cells, widening
  below row 7 to hold the hvt output pfets of both latches. The vvdd well is one band across the
  periphery holding the precharge, keeper, sense and latch core pfets of both ports.
* Every cell taps its own stretch of the vdd stripe, and each well has a tap in the periphery.
  p-taps sit on every vss rail and on the vss track between the output stage and the latch core.
  Every nfet body is on vss.
* The pfet generator wraps its gate pads in n-well as well. Those wells are erased and replaced by
  the two drawn wells, because the n rows that share gate pads with the p rows sit inside that
  margin.

Periphery and symmetry
----------------------

Each group is a p row over an n row whose gates share poly pads in a row between them, with li
stubs from the contacts to met1 tracks on either side.

* Precharge and keeper: the precharge pfet, the keeper (L 1.0 um) and the sense pfet in one row,
  the sense nfet below on the sense pfet's pad. The keeper gate rises to the kb track.
* Latch core: the two set pfets over the two clear nfets. bl_top drives the pair at \|x\| 0.94 um
  and bl_bot the pair at 1.48 um, mirrored about the latch's x node, each reaching its shared pad by
  the same mcon and via1 onto its own met2 line. The hold, reset and feedback pairs follow on the
  same pads row.
* Output stage: the x and rel gates over their nfets, the output pfet over the output nfet.
* bl_top leaves the cells at \|x\| 1.48 um and steps to 0.94 um above the latch core.

The keepers and latches of ports A and B are drawn by one procedure with the sign of x as its
argument, so they are exact mirror images.

Results
-------

All figures are from the extracted layout unless the source says otherwise. The extracted
figures in ``signoff/mrf.toml`` simulate the kit's standard cells from the kit's netlist, while
``signoff/halfcol.toml`` (kind analog) simulates them from their extracted layout, which explains
the 63 ps between the two write-to-read figures.

=======================  ======================================  ======  =====================  ============
Figure                   Command                                 Corner  Source                 Value
=======================  ======================================  ======  =====================  ============
mrf_halfcol.area_um2     ``signoff run signoff/halfcol.toml``            layout                 456.7
mrf_halfcol.wiring_fF    same                                            extracted              212.1
drc                      same                                            layout                 no violation
lvs                      same                                            layout                 match
write_to_read/schematic  same                                    ss      extracted half column  1.772 ns
wtr.delay_ns             ``signoff sim signoff/mrf.toml wtr``    ss      extracted half column  1.709 ns
wtr.delay_ns             same, before the half column was drawn  ss      schematic              1.330 ns
wtr.errors               ``signoff sim signoff/mrf.toml wtr``    ss      extracted half column  0
droop.droop_mv           ``signoff sim signoff/mrf.toml droop``  ff      extracted half column  1.7 mV
droop.droop_mv           same, before the half column was drawn  ff      schematic              0 mV
droop.dip_write_mv       ``signoff sim signoff/mrf.toml droop``  ff      extracted half column  47.3 mV
droop.dip_write_mv       same, before the half column was drawn  ff      schematic              75.1 mV
=======================  ======================================  ======  =====================  ============

DRC is the kit's KLayout deck and Magic's full rules. LVS matches 184 devices (200 before the
foot fingers are merged) and 64 ports. The planted fault F3 (the keeper gate of port B wired to
bl_b_top) is caught by lvs. The whole run took 195 CPU seconds, almost all of it the wtr bench.

The extracted read is 0.38 ns slower than the schematic at ss. Copies of the wtr deck of each
signoff run, with probes added on the half column (ngspice, ss), split it as follows:

=========================  =========  =========
Step, 50 % to 50 %         Schematic  Extracted
=========================  =========  =========
rwl_a3 to bl_a_top         216 ps     378 ps
bl_a_top to latch x        167 ps     309 ps
x to z                     63 ps      100 ps
z to rd_a                  89 ps      125 ps
=========================  =========  =========

Most of it is the bitline. The extraction puts 15.8 fF of wiring on bl_a_top against the 6.4 fF
that stood for it, with 2.9 um2 and 30.6 um of junction. About a quarter of the bitline's length is
in the periphery, where it runs down past the output stage and the latch core to the precharge
group. The bitline falls more slowly, and the latch then trips later on the slower edge. The
rwl, wd and wwl lines that rise for the read also couple into the bitline (1.3, 0.8 and 0.5 fF).

The dip of an unread written row is smaller than on the schematic, because the same charge from
the stack nodes now lands on a larger bitline.

Design failures
---------------

Foot nodes apart
   The first read stack was one strip with a foot finger at each end, so the shared node of the
   selects appeared at both ends with no room for a jumper past the bitline landing. LVS reported
   two foot nets. The foot now sits under the shared node of the selects, and the bitline contacts
   at both ends are joined in met1.

No contact cut between devices of different width
   Where a 0.55 um data device and a 0.42 um select share a contact, the two generator contacts
   form an area that is not a rectangle, and Magic writes no cut into it. The node came out
   uncontacted with a floating li patch above it. The script now erases that contact on purpose,
   and only devices of equal width share a contacted node.

Storage gate on the select pad
   The storage nfet above the wwl_n select extended its gate 0.02 um into the select's pad, which
   shorted qb to wwl_a_n. It is one poly shape, so DRC stayed clean, and LVS found it. The write
   rows were raised by 0.23 um.

Generator wells over the shared pads
   The pfet generator encloses its gate pads in n-well, which put the well within 0.34 um of the n
   rows that share those pads. The generated wells are replaced by the two drawn wells.

Decks on the extracted netlist
   In the flat extracted netlist the inner nets of the half column are named ``xc3_q``, not
   ``xc3.q``, and ngspice stops with a syntax error on an ``.ic`` of a missing node whose value is a
   parameter. ``benches/wtr.sp``, ``benches/droop.sp`` and the stimulus written by
   ``benches/generate.py`` now name the extracted nets. The ``.ic`` on the run latches of the phase
   generator was dropped from ``benches/wtr.sp``: kind analog simulates the kit's cells from their
   extraction, where the node is ``a_560_47`` rather than ``a_560_47#``, and signoff voids a run on
   any ngspice warning. The latches take run from the clock before cycle 1, and wtr at ss gave
   1.7255 ns in ``signoff/mrf.toml`` both with and without that line.

Droop taken for a unit slip
   With the extracted half column the droop at ff is positive for the first time (1.7 mV), and
   signoff took a figure that far below its 150 mV limit for a missing unit prefix. The droop
   bench now lists ``droop_mv`` in ``as_printed``.

Open items
----------

* ``signoff run signoff/halfcol.toml`` holds write_to_read only once every listed cell has a
  layout. The specification's row drives the extracted half column from the schematic write
  driver, so the row stays open with 1.772 ns at ss measured on the extracted half column.
* Decks that set initial conditions inside the half column (wtr, droop, pattern and sleep) now
  reach its nets by their extracted names, so they no longer run with ``--schematic``.
* The pattern and sleep benches were not run with the extracted half column.
