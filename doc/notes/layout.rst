Layout notes
============

The half column ``mrf_halfcol`` is drawn by ``layout/mrf_halfcol.tcl``, a Magic script that places
the kit's device generators and paints straight wires between them. There is no router. ``make
layout`` writes ``build/layout/mrf_halfcol.gds``, and ``make plot`` redraws
``doc/mrf_halfcol_layout.png`` from it. Every generated device is flattened into the top cell, so
the GDS holds one cell and none of its contents can be taken for a schematic cell of the library.

``make layout`` also writes ``build/layout/mrf_halfcol_x3.gds``, three half columns abutted at the
column pitch, with ``layout/array.py``. Its schematic is ``netlist/mrf_halfcol_x3.spice``, and
``signoff/halfcol.toml`` lists it as a cell, so that DRC and LVS judge the seams between columns.
The lines that run across the column (wd, wd_n and rwl of each port, pch_a_n, pch_b_n, rst_a,
rst_b, rel, vvdd and vss) join by abutment and keep their names. wwl, wwl_n, bl_bot and rd of each
port take the column's number (``wwl_a0`` to ``wwl_a2``). vdd runs only along each column, so its
three pieces are labelled vdd and the cell entry names them as joined by the level above.

Floor plan
----------

The column pitch is 8.2 um, and the block measures 8.5 x 50.7 um with the shared vss lines on its
edges. Port A is drawn left of the centre line and port B is its mirror image, in the cells and in
the periphery alike.

* The eight cells are stacked at one pitch of 4.65 um, row 0 at the top, each 8.2 x 4.65 um.
* Below row 7, at the end that meets the other half column, the periphery is 12.9 um tall. From
  the cells down it holds the two precharge and keeper groups, the two latch cores and the two
  latch output stages, so the bitlines stop at the top of the periphery and rd starts at its
  bottom.
* The output well ends 1.27 um above the bottom edge, so the other half column can bring its own
  well up to that edge.
* The block is 430.8 um\ :sup:`2`, 53.8 um\ :sup:`2` per bit, of which 38.1 um\ :sup:`2` is the cell
  itself. The three-column array is 24.9 x 50.7 um, 1261.9 um\ :sup:`2`.

================  =============================================================================
Layer             What runs on it
================  =============================================================================
li                device terminals, short links inside a cell, tap contacts
met1              q and qb bars across each cell, the nfa link of each read stack, vss rails at
                  every cell boundary, the routing tracks of the periphery
met2              along the column: rbl at \|x\| 2.51 um, wwl_n at 1.0, wwl at 3.68, vdd at 0 and
                  vss at 4.1 (on the column edge, so a neighbouring column can share it); in each
                  cell the wd stub at 3.32 and short stubs up to met3
met3              across the column: wd, wd_n and rwl of each port (six tracks a cell), and in the
                  periphery pch_a_n, pch_b_n, rst_a, rst_b, rel and two vvdd lines
met4              in the periphery only: vdd from the output well to the cells on the centre
                  line, and a vvdd strap at \|x\| 1.1 that joins the two vvdd lines
================  =============================================================================

Just below the cells wwl steps from \|x\| 3.68 to 3.7 um and wwl_n from 1.0 to 1.7 um. wwl_n
passes the precharge group inside the bitline and steps out to 3.4 um below the bitline's last
via, so both lines reach the bottom edge at 3.4 and 3.7 um, where the other half column continues
them. bl_bot enters at the bottom at \|x\| 1.50 um and rd leaves at the bottom at \|x\| 2.02 um. At
the top edge the pins of wwl and wwl_n sit on their cell lines, at \|x\| 3.68 and 1.0 um. Every
port of the subcircuit is labelled on its metal in the top cell.

Cell
----

* The read stack of a port is one strip: nfa, the select on wwl_n, the data device on q, the
  bitline contact, the data device on wd, the select on wwl and nfa again. The two data devices
  share one contacted bitline drain, as the schematic intends, and the via stack to the bitline
  sits on it.
* The foot is drawn as two 0.42 um fingers under the selects, with their drains under the nfa
  ends of the strip and joined to them in li. A met1 link between the rows joins the two nfa
  ends. The schematic has one 0.84 um device, and LVS merges the fingers into it.
* The generated gate contacts of the foot are replaced by a poly bar with one contact between the
  two sources, so the vss straps of the sources cross the bar in li.
* Each data device and its select share uncontacted diffusion, as the schematic intends. The
  generator draws a contact there, and the script erases it with its li.
* The write access devices sit above the stack and share one gate pad. That pad and the pad of
  the wwl select reach the wwl line at the cell edge in met1.
* The wd stub runs nearly the full height of the cell between the bitline and wwl, and the wd_n
  drop continues it above. wwl rises together with rwl at the start of a read and used to lift
  the bitline just as it should fall. wd and wd_n settle before the wordlines rise, and the keeper
  restores the bitline from their step.
* The two hvt pull-ups sit in the n-well on the centre line, and q and qb cross the cell as met1
  bars at two heights. Port A has its storage nfet beside its wd access device and port B beside
  its wd_n access device, so the storage core is mirrored in outline but not device for device.
  Port A's wd_n track runs beside the pad of the write devices, so its wd_n drop sits 0.05 um
  further in than that of port B.

The generators need a gate pitch of 0.54 um for two pads on the same side, which leaves 0.39 um of
diffusion between gates, so the shared bitline drain is 0.39 um wide where a minimum contacted
drain would be 0.29 um. nfa has four contacted ends where the schematic has one shared drain. The
extracted junctions of one port's read stack therefore differ from the schematic's estimates
(``signoff extract signoff/halfcol.toml mrf_halfcol``, extracted layout against
``cells/mrf_cell.spice``):

====================  =======================  =======================
Node                  Schematic                Extracted
====================  =======================  =======================
rbl, per cell         0.160 um2, 1.68 um       0.214 um2, 1.88 um
nqa and nwa, each     0.102 um2, 0.42 um       0.202 um2, 1.88 um
nfa                   0.305 um2, 3.26 um       0.487 um2, 5.68 um
====================  =======================  =======================

Wells and taps
--------------

* There are three n-wells. The vdd stripe is 1.7 um wide along the centre of the cells and ends at
  the bottom rail of row 7. The vvdd well is one band across the upper periphery holding the
  precharge, keeper, sense and latch core pfets of both ports. A second vdd well near the bottom
  edge holds the output stages of both latches: the hvt nand pfets and the svt output pfet, whose
  source is on vvdd while its body stays on vdd.
* Every cell taps its own stretch of the vdd stripe, and each periphery well has a tap. The tap of
  the output well sits on the centre line between the two output stages. p-taps sit on every vss
  rail, beside the sense nfets on the bottom rail of row 7, and on the vss track between the latch
  core and the output stage. Every nfet body is on vss.
* Magic generates the implants around each diffusion, and near the column edge they stopped 0.05
  to 0.07 um short of it, which left a gap under the 0.38 um that psdm.1 and nsdm.1 ask at every
  seam. The script adds mask hints (``MASKHINTS_PSDM`` and ``MASKHINTS_NSDM``) that carry the
  implants of the rail taps and of the feedback pair of each latch to the edge. The column is its
  own mirror image, so the implants on either side of a seam are of one kind and merge.
* The pfet generator wraps its gate pads in n-well as well. Those wells are erased and replaced by
  the drawn wells, because the n rows that share gate pads with the p rows sit inside that margin.

Periphery and symmetry
----------------------

Each group is a p row and an n row whose gates share poly pads in a row between them, with li
stubs from the contacts to met1 tracks on either side.

* Precharge and keeper: the sense nfet next to the cells, then the pads, then the precharge pfet,
  the keeper (L 1.0 um) and the sense pfet in one row. The keeper gate drops to the kb track.
* bl_top comes down from the cells at \|x\| 2.51 um to the sense gates and to a met1 track that
  collects the precharge and keeper drains, and reaches its set input on its own met2 line at
  0.94 um.
* Latch core: the two lvt set pfets (1.68/0.35 um, one finger each) over the two clear nfets.
  bl_top drives the pair at \|x\| 0.74 um and bl_bot the pair at 1.38, mirrored about the latch's
  x node at 1.06. x goes down a met2 lane at 1.06 between the two set inputs, so each input takes
  its via1 0.12 um outward from its pad, onto its own met2 line (bl_top at 0.62, bl_bot at 1.50).
  The hold, reset and feedback pairs follow on the same pads row. x is gathered on a met1 bar laid
  over the p row, and its lane picks up the drain of the clear nfet on the way to the output stage.
  The set pfets keep the 0.27 um of diffusion spacing to the hold pfet, and every other gate
  stays the 0.36 um from them that the lvt implant asks.
* Output stage: the nand stack runs vss, rel, nz, x and z from the centre out, so x lands on its
  pad straight from its lane and z sits next to the output pair. The nand nfets (1.26 um) and the
  output nfet sit under the latch's vss track, and the x, rel and output pfets below them in the
  vdd well. rd runs down a lane at 2.6 um beside z to its pin at the bottom edge.
* The output pfet's source takes vvdd from a second vvdd line across the output stage. A met4
  strap over each port joins it to the vvdd line of the latch cores, and vdd of the output well
  rises to the cells on met4 along the centre line.

The keepers and latches of ports A and B are drawn by one procedure with the sign of x as its
argument, so they are exact mirror images.

Both set inputs of a latch see the same wire. bl_bot comes up 7.4 um from the bottom edge to its
pad. bl_top leaves the precharge drains at \|x\| 0.62 um, passes its pad and runs on into the output
stage, where it steps in to 0.16 um and ends, 7.4 um from the drains in all. A shorter bl_bot
would need the latch core nearer the bottom edge, and then bl_top would cross the output stage
instead, because the core's pfets share the vvdd well with the precharge group and the output
pfets need a vdd well of their own. The empty strip under the output well was removed, which
took 2.2 um off bl_bot, and bl_top was given the matching run.
From the extraction (``signoff extract signoff/halfcol.toml mrf_halfcol``, every coupling counted
as a load to ground), with bl_top's part found by cutting it from the precharge drains in a copy
of the layout:

============================================  ========  ========
Wiring                                        Port A    Port B
============================================  ========  ========
bl_bot in the cell                            1.728 fF  1.729 fF
bl_top from the precharge drains to its end   1.737 fF  1.749 fF
bl_top as a whole                             12.06 fF  12.02 fF
============================================  ========  ========

Before the change the same extraction gave bl_bot 1.94 fF and bl_top 11.32 fF in all, of which about 0.99 fF lay
past the precharge drains. bl_top is 0.75 fF heavier and bl_bot 0.21 fF lighter.

Results
-------

The current drawing, with the lvt set pfets, both set inputs on equal wire and the implants at the
edge, gives the figures below. The wtr deck now times the read from write data launched at the
clock edge (``delay_ns``), prints the clock edge to rd (``clk_to_rd_ns``) and also times a read
from data launched 0.2 ns after the edge (``delay_late_ns``). ``signoff/halfcol.toml`` holds
``delay_ns`` at ss to 1.85 ns. The wtr figures come with the phase generator whose phases wait
on an n-diffusion RC.

========================  =======================================================  ======  ================================
Figure                    Command                                                  Corner  Value
========================  =======================================================  ======  ================================
mrf_halfcol.area_um2      ``signoff run signoff/halfcol.toml --only drc,lvs,pex``          430.8
mrf_halfcol_x3.area_um2   same                                                             1261.9
mrf_halfcol.wiring_fF     same                                                             222.8
mrf_halfcol_x3.wiring_fF  same                                                             656.6
drc                       same                                                             no violation in either cell
lvs                       same                                                             184 devices and 64 ports match
                                                                                           (array 552 devices and 80 ports)
wtr.delay_ns              ``signoff sim signoff/halfcol.toml wtr --corner ss``     ss      1.733 ns (1.751 in CI, after the header change)
wtr.clk_to_rd_ns          same                                                     ss      1.732 ns
wtr.delay_late_ns         same                                                     ss      1.520 ns
wtr.setup_ps              same                                                     ss      282.7 ps
wtr.errors                same                                                     ss      0
========================  =======================================================  ======  ================================

The check run took 21 CPU seconds and the wtr run 178. The planted faults F1 and F3 still fail
lvs (``signoff run signoff/halfcol.toml --only faults``). DRC of the array with the implants as
they were before gave 22 markers, psdm.1 and nsdm.1 at every seam, and none once they reached the
edge.

The matching run of bl_top costs 17 ps. The same drawing without it, with the bottom edge and
bl_bot as they were, gave 1.716 ns for ``delay_ns`` at ss. With the phase generator that came
before the RC, the current drawing gave 1.948 ns.

The table below holds the earlier drawings, with the wtr deck of their time, which launched the
write data 0.2 ns after the clock edge. All figures are from the extracted layout unless the
source says otherwise. The last three lines
come from the run of CI after the header share (a sixteenth of its decoupling) entered the wtr
bench and the wire loads of the rest of the macro were taken from this extraction; the lines
above them come from the drawing stage, with vvdd from an ideal source. The extracted
figures in ``signoff/mrf.toml`` simulate the kit's standard cells from the kit's netlist, while
``signoff/halfcol.toml`` (kind analog) simulates them from their extracted layout, which explains
the 55 ps between the two write-to-read figures of that time. With the header share and the
present wire loads the same difference is about 115 ps at ss. The first drawing is the half column as it was
before the read stack and periphery described here.

=====================  ==================================================  ======  =====================  ============
Figure                 Command                                             Corner  Source                 Value
=====================  ==================================================  ======  =====================  ============
mrf_halfcol.area_um2   ``signoff run signoff/halfcol.toml``                        layout                 449.5
mrf_halfcol.wiring_fF  same                                                        extracted              221.3
drc                    same                                                        layout                 no violation
lvs                    same                                                        layout                 match
spec.write_to_read     same                                                ss      extracted half column  1.610 ns
spec.write_to_read     same, first drawing                                 ss      extracted half column  1.772 ns
wtr.delay_ns           ``signoff sim signoff/mrf.toml wtr --corner ss``    ss      extracted half column  1.555 ns
wtr.delay_ns           same, first drawing                                 ss      extracted half column  1.709 ns
wtr.delay_ns           same, before the half column was drawn              ss      schematic              1.330 ns
wtr.errors             ``signoff sim signoff/mrf.toml wtr --corner ss``    ss      extracted half column  0
droop.droop_mv         ``signoff sim signoff/mrf.toml droop --corner ff``  ff      extracted half column  1.6 mV
droop.droop_mv         same, before the half column was drawn              ff      schematic              0 mV
droop.dip_write_mv     ``signoff sim signoff/mrf.toml droop --corner ff``  ff      extracted half column  62.0 mV
droop.dip_write_mv     same, first drawing                                 ff      extracted half column  47.3 mV
droop.dip_write_mv     same, before the half column was drawn              ff      schematic              75.1 mV
spec.write_to_read     CI's ``signoff run signoff/halfcol.toml``           ss      extracted half column  1.861 ns
wtr.delay_ns           CI's ``signoff run signoff/mrf.toml``               ss      extracted half column  1.744 ns
droop.dip_write_mv     same                                                ff      extracted half column  62.4 mV
=====================  ==================================================  ======  =====================  ============

DRC is the kit's KLayout deck and Magic's full rules. LVS matches 184 devices (200 before the
foot fingers are merged) and 64 ports. The planted fault F3 (the keeper gate of port B wired
across to the sense gates on bl_b_top) is caught by lvs. The whole run took 197 CPU seconds,
almost all of it the wtr bench.

Copies of the wtr deck of each ``signoff sim`` run, with probes added on the half column (ngspice,
ss), split the read as follows:

=========================  =========  =============  =========
Step, 50 % to 50 %         Schematic  First drawing  Extracted
=========================  =========  =============  =========
rwl_a3 to bl_a_top         216 ps     378 ps         311 ps
bl_a_top to latch x        167 ps     309 ps         255 ps
x to z                     63 ps      100 ps         84 ps
z to rd_a                  89 ps      125 ps         107 ps
=========================  =========  =============  =========

The extraction now puts 11.2 fF of wiring on bl_a_top (15.8 fF in the first drawing) against the
6.4 fF that stood for it, with 2.08 um2 and 18.7 um of junction (2.92 um2 and 30.6 um). Sharing
the bitline drain removed the met1 jumper and half the drain junction of every cell, and turning
the periphery over shortened the bitline's run there from about 15 um to 5.5 um. What is left is
about 1.1 fF a cell: the six met3 tracks that cross the bitline, the met1 bars under it and its
met2 neighbours, which share that charge between them whichever of them sits closest. Of the lines
that rise with the read, wwl, whose line now runs at the cell edge behind the wd stubs, couples
0.43 fF into the bitline, and rwl_a3 0.11 fF.

The schematic has no wire load on the latch nodes. The extraction puts 2.68 fF of wiring on x,
1.25 fF on z and 1.73 fF on rd_a (2.4, 1.35 and 2.05 fF before the latch was redrawn). x matters
most: in a copy of the wtr deck at ss, halving the
wiring on x (3.4 fF at the time) made the read 47 ps faster, about as much as taking 2.2 fF off
the bitline.

The dip of an unread written row is smaller than on the schematic, because the same charge from
the stack nodes lands on a larger bitline. It has grown from the first drawing as the bitline got
lighter and as the wd stubs took over from wwl as its neighbours.

Three changes were drawn and measured and then not kept:

* Bitlines on met4, with the wd_b track moved to leave room for the via stack: met4 picks up about
  0.4 fF a cell where it crosses the six met3 tracks, and the bitline came out only 0.4 fF lighter
  in all.
* The rwl contact of the foot moved off the bitline: its drop then stood beside the bitline and no
  longer screened wwl_n from it, and the bitline came out 0.1 fF heavier.
* The output pfet as two 1.25 um fingers on a shared rd drain: rd lost 0.36 fF of wiring and
  0.24 um2 of junction, but z gained 0.17 fF and wtr at ss went from 1.555 to 1.557 ns.

Design failures
---------------

Foot nodes apart
   The first read stack was one strip with a foot finger at each end, so the shared node of the
   selects appeared at both ends with no room for a jumper past the bitline landing. LVS reported
   two foot nets. The foot then went under the shared node of the selects, with the bitline
   contacts at both ends of the strip joined in met1. That stack gave way to the shared bitline
   drain described above.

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
   rows that share those pads. The generated wells are replaced by the drawn wells.

Foot poly under the data devices
   The first shared-drain stack kept the foot fingers in the middle of the strip, which now held
   the data devices. Their 0.55 um gates end 0.065 um lower than the selects' and came within
   0.145 um of the foot's poly (poly.2 asks 0.21 um). The foot moved under the selects.

li cut back at the foot sources
   An li bar for nfa between the stack and the foot needed the li of the foot's source contacts cut
   back to the contact. Both decks ask for 0.08 um of li beyond a contact on two opposite sides
   (li.5). nfa is joined in met1 instead.

nfa in two halves
   With a foot finger under each select, each end of the strip had its own finger and nothing
   joined the two ends. LVS found 16 devices and 16 nets more than the schematic, one foot finger
   per port and cell left unmerged. A met1 link between the rows joins the two nfa ends.

wd_n via of port A beside the wwl via
   Port A's wd_n track lies just above the shared pad of the write devices, so its via2 stood
   0.09 um from the wwl via on that pad (m2.2 asks 0.14 um). A first move of the drop to \|x\|
   2.9 um put its via1 0.11 um from the qb bar (m1.2). The drop now steps 0.05 um inward from the
   wd stub, which clears both.

pch lines too close for their vias
   After the periphery was turned over, the two precharge lines ran at a 0.6 um pitch, and the via2
   pad on one came within 0.285 um of the other line (m3.2 asks 0.3 um). They run at a 0.65 um
   pitch.

Output well without its tap
   Turned over, the vdd well of the output stage no longer covered the tap that ties it, so LVS
   found the pfet bodies on a floating well and Magic asked for a tap in that well (nwell.4,
   LU.3). The well now reaches down over its tap.

Output pfet fingers outside the well
   In the trial with the output pfet as two fingers, the second finger reached 0.36 um past the
   vdd well of the output stage. Its diffusion then sat in the substrate and LVS reported vdd
   shorted to vss. The trial widened the well before it was dropped for its result.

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

Planted fault on the extracted half column
   CI's run of fault F1 (read selects exchanged in ``mrf_cell``) stopped ngspice with an ``.ic``
   syntax error. The patched cell no longer matches the layout, so the extracted half column
   loses the names that the match gives its inner nets (``xc3_q`` becomes ``net_n3_685_15_69``),
   and the wtr deck's ``.ic`` on them named missing nodes. The fault would not have been seen
   anyway: the extraction keeps the correct selects, and the deck read only row 3, which is drawn.
   The wtr deck now sets no initial condition inside the half column (cycle 0 clears the column)
   and also reads a stored 1 of row 11, which lies on the other half bitline and is simulated
   from the schematic. On a patched copy of the project, ``signoff run signoff/halfcol.toml
   --only spec`` ran and printed ``errors = 1`` (row 11's stored read). Without the patch,
   ``signoff sim signoff/mrf.toml wtr --corner ss`` gives 0.

Wire estimates below the drawn figures
   With the extracted half column in every bench, the pattern at ff gave a setup margin of
   97.4 ps against the project's 100 ps (``signoff sim signoff/mrf.toml pattern --corner ff``).
   In the worst phases a port B row wrote all 16 columns, and its wd_n line settled 507 ps
   after the phase edge, 98 ps before the first wordline. The phase replica still carried the
   estimated 16 fF of wd and wd_n wire, while the drawn cell puts 2.4 to 3.5 fF on each row line
   in every column, and the estimates for the undrawn half of each column were low by a factor
   of 1.7 to 3.2 (6.4 fF against 11.2 fF on a half bitline, 12.9 fF on wwl_n and 20.5 fF on
   wwl). The rows 0 to 7 also counted their wire twice, once in the extraction and once as the
   array's estimate. Every estimate that stands for drawn wiring now takes the figure of the
   extraction: the replica's dummy lines, the undrawn rows 8 to 15 and half bitlines, the wtr
   bench's other 15 columns, and the precharge, reset and release lines, which the drawn half
   columns carry themselves.

Set pfets beside the vvdd tap
   The taller lvt set pfets came within 0.22 um of the vvdd tap on the centre line (difftap.3 asks
   0.27 um). The tap moved up 0.11 um, and its li then stood 0.07 um from the precharge source
   stubs (li.3). The li bar under the tap now takes in the tap's li.

via3 beside via2 on the vvdd line
   The first met4 straps stood at \|x\| 0.7 um, and the met3 pads of their via3 came within
   0.075 um of the via2 pads on the same line (m3.2 asks 0.3 um). The straps now stand on the
   via2 stacks at \|x\| 1.1 um.

Lone met3 pads of the vdd stacks
   The met3 between via2 and via3 of the two vdd stacks on the centre line covered 0.12 um\ :sup:`2`
   (m3.6 asks 0.24 um\ :sup:`2`). Each is drawn 0.8 um wide.

Seams closed by Magic
   The first array was written by Magic from the half column in memory. Magic generates the
   implants over the whole hierarchy and bridged the gaps at the seams in the array's top cell,
   so DRC passed while the implants of the half column still stopped short of its edge. The array
   is now written by ``layout/array.py`` from the GDS of the half column as it is, and it showed
   the 22 markers until the implants reached the edge.

Open items
----------

* The README's figures of the drawn half column are those of the drawing before the lvt set
  pfets and the raised bottom edge.
* The droop, pattern and sleep decks set initial conditions inside the half column by the
  extracted names of its nets, so they no longer run with ``--schematic``. The wtr deck sets none
  there, yet ``signoff sim signoff/mrf.toml wtr --schematic`` stopped ngspice with "too few
  nodes" on the half column's instance (and ``signoff/halfcol.toml`` with too few parameters for
  ``mrf_col``). The schematic figure of the datasheet therefore comes from
  ``sweeps/schematic.toml``, which lists only the leaf cells, so the deck's own include of
  ``netlist/mrf_halfcol.spice`` stands: 1.374 ns at ss against 1.744 ns extracted.
* The bottom half of each column is still simulated from the schematic cells, with the wire
  loads of the drawn half. It is to be drawn as the mirror image of mrf_halfcol.
