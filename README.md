# mrf: 16 x 16 dependency-matrix register file on sky130A

mrf is a hard macro for the out-of-order scheduler of a SKY130 processor or accelerator. It holds a
16 x 16 dependency matrix and runs ping-pong at 200 MHz: port A writes and reads in the phase with
`clk` high and port B in the phase with `clk` low, and each port can read in a phase what it writes in
that phase. Writes fill whole columns and reads return, for every column, the wired OR of the enabled
rows, with all 16 read wordlines asserted at once if needed. The scheduler guarantees at most one set
bit per column.

The same-phase read comes from a bypass merged into every cell's read pulldown. A stacked nfet branch
in the cell selects between the stored bit and the write data of the phase, so no mux sits at the
bitline. The periphery sits on a gated supply behind a segmented header, while the cells stay on the
always-on supply, and a small sequencer takes the macro through a retention power-down and a staged
wake-up.

```
                we_a we_b (16+16)          clk    sleep  rst_n
                       |                    |       |      |
          +------------v-----------+   +----v-------v------v-----+
          | mrf_wldrv x64          |   | mrf_phase | mrf_seq (SV) |--> ready
          | mrf_wdrv x64           |   +--+------+-+--+-----------+
          +------------+-----------+      |ph_a  |ph_b| en_n[3:0] dis clamp run rel
 wd_a wd_b             |                  |      |    v
 (16+16)    +----------v------------------v------v--+     +---------+
 re_a re_b  | 16 columns x 16 rows of mrf_cell      |     | mrf_hdr |  vdd -> vvdd
 (16+16)    | per column and port: two half         |     +---------+
            | bitlines of 8 rows, each with mrf_pch |
            | and one mrf_latch merging them        |--> rd_a rd_b (16+16)
            +---------------------------------------+
```

## Pins

| Pin | Direction | Width | Domain | Function |
|---|---|---|---|---|
| clk | in | 1 | vdd | 200 MHz, high is phase A, low is phase B |
| we_a, we_b | in | 16 + 16 | vdd | column write enables |
| wd_a, wd_b | in | 16 + 16 | vdd | row write data |
| re_a, re_b | in | 16 + 16 | vdd | row read enables |
| rd_a, rd_b | out | 16 + 16 | vdd | column read data, 1 when an enabled row holds or is being written with 1 |
| sleep | in | 1 | vdd | power-down request, sampled by the rising edge of clk, changing only while clk is high (timed 0.1 to 2.0 ns after the rising edge) |
| rst_n | in | 1 | vdd | sequencer reset, asserted asynchronously, released 0.1 to 2.0 ns after a rising edge of clk, leaves the macro asleep |
| ready | out | 1 | vdd | high while awake with outputs valid |
| vdd, vss | supply | | | 1.7 V to 1.9 V, -40 C to 105 C |

Port A inputs change within 0.2 ns after the rising edge of clk and are held for a cycle, port B inputs
likewise after the falling edge. rd_a holds from its phase until the latch reset of the next phase A.
After sleep is sampled high, the phase A under way completes and rd holds until 5 ns after that edge.
The first access after a wake-up is in the first phase A with run high, 15 ns after the edge that
samples sleep low.

## Results

The figures below come from one run of CI on a clean clone (`.ci/run`, which calls `make test`:
`signoff run signoff/mrf.toml` with `-j` set from cores and memory, then `signoff run
signoff/halfcol.toml`) at the corner named: tt 1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C. The
Source column says what was simulated. "Extracted" is the half column mrf_halfcol from its drawn
layout, extracted with capacitance only, in a macro or column whose other half, drivers, phase
generator, header and sequencer buffers are SPICE netlists with wire loads from that extraction;
"schematic" has no drawn part; "model" is the real-number model on its characterised stages; "logic"
and "Liberty" are the sequencer's Icarus and flow results. The sequencer runs in Icarus Verilog
through ngspice's co-simulation in the whole-macro benches. Rows that are not met stand in
`signoff/pending`.

Figures of the macro, from `signoff run signoff/mrf.toml` in that CI run:

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Pattern read back wrong, 200 MHz (bits) | 0 | extracted | 0 | 0 | 0 | met |
| Cells set, read 1, cleared, read 0 | at least 256 | extracted | 256 | 256 | 256 | met |
| Active power, pattern at 200 MHz (mW) | at most 6 at tt | extracted | 5.68 | 4.88 | 7.44 | met |
| Write data at the clock edge to latched rd, same phase (ns) | at most 2.0 at ss | extracted | | 1.707 | | met |
| Column reads and clear, wtr bench (bits) | 0 at ss | extracted | | 0 | | met |
| Bitline fall below vvdd, 16 rwl high, no bit set (mV) | at most 150 at ff | extracted | | | 0.387 | met |
| Bitline dip, 1 written into a row not read (mV) | at most 150 at ff | extracted | | | 132.2 | met |
| Bitline fall in a same-phase clear (mV) | at most 150 at ff | extracted | | | 18.5 | met |
| Hold SNM, worst of 100 mismatch samples, 1.7 V 105 C (mV) | at least 200 | schematic cell | 624.3 | | | met |
| Setup margin inside the macro, data at 0.2 ns (ps) | at least 100 at ss and ff | extracted | 217.5 | 290.1 | 163.6 | met |
| vvdd drop during the pattern (mV) | at most 85 at ss | extracted | 72.4 | 61.4 | 79.5 | met |
| Power-down current, data retained (uA) | at most 4 at ff, stretch 2 | extracted, and Liberty for the sequencer | 0.077 | 0.074 | 0.390 | met, stretch met |
| Power-down current, last cycle against the one before (%) | at most 5 | extracted | 1.17 | 1.22 | 1.29 | met |
| Bits lost over power-down and wake-up | 0 at ff | extracted | 0 | 0 | 0 | met |
| rd held until rel falls after sleep (bits) | 0 | extracted | 0 | 0 | 0 | met |
| Wake-up to the first correct read (ns) | at most 25 | extracted | 16.3 | 16.6 | 16.1 | met |
| Supply inrush peak at wake-up, largest wake step (mA) | at most 10, each step at most 8.5 | extracted | 6.52 | 5.21 | 6.82 | met |
| Header inrush into its 10 pF bench load (mA) | at most 10 | schematic | 6.84 | 5.82 | 6.06 | met |
| Pattern at 250 MHz read back wrong, stretch (bits) | 0 at ss | extracted | | 0 | | met |
| Write-to-read, worst of 3 mismatch samples (ns) | at most 2.0 at ss | extracted | | 1.717 | | met |
| Column reads and clear, 3 mismatch samples (bits) | 0 at ss | extracted | | 0 | | met |
| Bitline fall below vvdd, worst of 3 mismatch samples (mV) | at most 150 at ff | extracted | | | 0.548 | met |
| Bitline dip, worst of 3 mismatch samples (mV) | at most 150 at ff | extracted | | | 133.9 | met |
| Bitline fall in a clear, worst of 3 mismatch samples (mV) | at most 150 at ff | extracted | | | 20.1 | met |
| Read stack against its keeper, bitline at half the supply (ratio) | at least 5 at ss | schematic cell | | 10.1 | 9.78 | met |
| Keeper against 16 off branches, bitline at 0.95 vdd (ratio) | at least 10 at ff | schematic cell | | 73,900 | 9,220 | met |
| Read wordline to rd, sigma of 30 mismatch samples (ps) | at most 37 at ss | extracted | | 21.7 | | met |
| Model write-to-read against transistors (%) | at most 15 at tt; project row 5 at tt and ss | model against extracted | 3.37 | 4.21 | | met |
| Model write-to-read, stages summed (ns) | at most 2.0 at ss | model | 1.290 | 1.635 | | met |
| Model read wordline to half bitline, bypass (ns) | at most 0.35 at ss | extracted column in a block deck | 0.287 | 0.337 | | met |
| Sequencer bench around the model, failures | 0 | logic | 0 | | | met |
| Sequencer outputs unknown after reset | 0 | logic | 0 | | | met |
| Sequencer routed with the stock flow, violations | 0 | Liberty | 0 | | | met |
| Sequencer setup / hold slack, slow Liberty corner, 5 % derate (ns) | at least 0 | Liberty | 0.100 / 0.209 | | | met |
| Sequencer setup / hold slack, fast Liberty corner (ns) | at least 0 | Liberty | 0.314 / 0.053 | | | met |
| Clock-gating setup / hold at the root OR gate (ns) | at least 0 | Liberty | 0.100 / 0.066 | | | met |
| Inputs that the clk pin drives in the routed sequencer | exactly 1 | routed netlist | 1 | | | met |

Only the limit's corner is judged where one is named; the other corners are printed by the same
benches. The write-to-read is timed from write data that changes at the clock edge, the earliest
time that the pins allow: rd is timed by the clock, so that is where the figure from the data is
longest. The wtr deck also writes a 1 with the data at 0.2 ns, the latest time, which gives
1.494 ns from the data at ss here and 1.521 ns in `signoff/halfcol.toml`, and times the setup
margin. The model's figures at tt and ss come from its characterisation bench; its write-to-read is summed from block benches and compared with the
whole-column wtr deck at the same corner. The sequencer's rows are logic and Liberty results: the
sequencer bench runs 100,000 cycles of random traffic around the model at its default tt delays,
and the flow times the routed netlist at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty. The sleep
current at ff adds the sequencer's 0.296 uA, a Liberty estimate of the 43 routed cells, to the
transistors' 0.094 uA. The settling row compares the last whole clock cycle of sleep with the
one before it, so it shows that the current moves by less than 5 % a cycle, not that a tail older
than about 100 ns has died out; the current at ss -40 C, where leakage is negligible, is
0.074 uA.

`signoff run signoff/mrf.toml` ends in `SIGNOFF OPEN`: all 42 items of its spec check pass, and
the one open item is a planted fault entry that its row does not catch (4 of the 5 fault entries
fail their rows). `signoff run signoff/halfcol.toml` ends in `SIGNOFF PASS`. The planted faults:

| Fault | Slip | Caught by |
|---|---|---|
| F1 | wwl_a and wwl_a_n exchanged on the read-stack selects of mrf_cell | column reads at ss (`column_function`), and lvs in `signoff/halfcol.toml` |
| F2 | the keeper of mrf_pch at minimum length | the keeper row at ss (`keeper_stack`, ratio 1.99 against 5) and the model's bitline stage at ss (0.424 ns against 0.35); **not** the model's write-to-read at ss (1.755 ns against 2.0), listed in `signoff/pending` |
| F3 | the keeper gate of the drawn half column on the wrong net | lvs of the half column |
| F4 | segments 2 and 3 of the header turned on a step late, so run rises before they conduct | the sequencer bench (`sequencer_bench`) |

The drawn half column, from `signoff run signoff/halfcol.toml` in the same CI run (extracted
layout; the kit's cells also from their extracted layout, which reads 44 ps slower on the
wtr path than their netlists in `signoff/mrf.toml`):

| Figure | Value |
|---|---|
| Area | 430.8 um², 8.5 x 50.7 um, 53.8 um² a bit; three-column array 1,261.9 um² |
| Wiring capacitance, extracted | 222.8 fF; array 656.6 fF |
| DRC (KLayout deck and Magic's full rules) | no violation, half column and three-column array |
| LVS | 184 devices and 64 ports match; array 552 devices and 80 ports |
| Write data at the clock edge to latched rd at ss, with the rd route (ns) | 1.751, limit 2.0, project row 1.85 |
| Clock edge to rd at ss (ns) | 1.751 |
| Write data at 0.2 ns to rd at ss (ns) | 1.521 |
| Setup margin at ss in the wtr deck (ps) | 282.3 |

The same deck gave 1.365 ns at tt and 1.137 ns at ff with 165.9 ps of setup (`signoff sim
signoff/halfcol.toml wtr --corner C`, outside CI), before port B's delay resistor and segment 1's
gate driver changed; those changes add 19 ps at ss in this deck (write-to-read notes). Before the phase generator and the latch were
redesigned, the same clock-edge launch read 2.111 ns at ss (write-to-read notes,
`doc/notes/write_to_read.rst`).

Outside CI, on the same netlists and the extracted half column:

- `make mismatch`: the whole-macro pattern under two fixed-seed mismatch samples at ss and at ff
  reads back without error and checks all 256 cells in every sample. The smallest setup margin is
  276.2 ps at ss and 154.9 ps at ff (163.6 ps nominal). The four runs took 103.5 CPU minutes. They
  ran before the gate driver of header segment 1 went from L 0.5 to 0.7, which the pattern does not
  switch.
- `make crossings`: every block row is met at ff 1.7 V 105 C, ff 1.9 V -40 C, ss 1.7 V 105 C, sf
  and fs at 1.7 V -40 C and 1.9 V 105 C, and the MIM and resistor corners against the opposite
  transistor corners (52.2 CPU minutes). The closest are write-to-read, 1.825 ns at ss 1.7 V 105 C
  (the kit's cells from their netlists), the write dip, 128.1 mV at ff 1.9 V -40 C, and the
  header's inrush, 8.31 mA at ff 1.9 V -40 C (hdr rerun after the header change). The wtr deck's
  setup margin is smallest at ff 1.9 V -40 C, 125.2 ps. The whole-macro sleep bench at ff 1.9 V
  -40 C first missed the project's 8.5 mA row for each wake step (8.72 mA). Segment 1's gate
  driver went to L 0.7, and the same crossing then met every row, with a largest wake step of
  7.44 mA.

The corner notes (`doc/notes/corners.rst`) hold the tables of the earlier design, and the
write-to-read notes those of this one. The datasheet (`doc/datasheet.rst`) gathers these figures
with the curves, the timing and the use of the model.

CI misses the specification's 30-minute aim: the CI run above took 69 minutes on 8 cores (4,145 s wall) with three simulations at once. Its simulations took 168.5 CPU minutes for `signoff/mrf.toml` and 2.9 for `signoff/halfcol.toml`, 171.4 in all, within the 180 CPU minutes allowed, and the whole of `.ci/run` 171.9. The cause is the memory and set-up of
the kit's mismatch-capable models, which the sign-off header always loads: each transistor instance
costs about 1 MB and 29 ms of set-up (64 cells, 1,152 transistors, take 1.15 GB and 33 s before
the first time step), so a whole-macro run holds about 6 GB, only three run at once on this
machine's 23 GB, and the seven whole-macro runs that the specification's rows name (the pattern at
three corners and at 250 MHz, the sleep bench at three corners) take 126 CPU minutes of the
total. signoff prints no CPU time per run; the per-run figures below were measured with
`/usr/bin/time` around `signoff sim` runs of the same benches outside CI.

| Bench | Runs in CI | CPU minutes a run |
|---|---|---|
| pattern at tt, ss, ff (200 MHz) | 3 | 25.8, 27.2, 25.0 |
| pattern at ss, 250 MHz | 1 | 19.7 |
| sleep at tt, ss, ff | 3 | 9.4, 9.7, 9.5 |
| wtr at ss, nominal and 3 mismatch samples | 4 | 2.1 to 2.6 |
| model at tt and ss (block decks and the wtr deck) | 2 | 3.4, 2.3 |
| flow (CPU time, from its own record) | 1 | 3.5 |
| seq | 1 | 3.2 |
| droop at ff, nominal and 3 samples | 4 | 0.8 to 1.2 |
| snm, 100 samples | 100 | 0.07 |
| stack, ss and ff and 30 samples at ss | 32 | 0.05 |
| hdr at tt, ss, ff | 3 | 0.3 |
| faults (F1 on wtr, F2 on the model and stack, F4 on seq) | 6 | 4.0 minutes of wall time for all |
| `signoff/halfcol.toml` (drc, lvs, pex, wtr at ss, faults) | | 2.9 in all |

The longest run is the pattern at ss, 27.2 minutes. The figures are the wall time of each run
from its files' times; every run has one thread, and the machine had free cores, so they stand
for its CPU time.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with XSPICE and the Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout's Python module (for the layout
picture), matplotlib (for the datasheet's curves only) and the sky130A PDK under `$PDK_ROOT`. The
datasheet is `doc/datasheet.rst`. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has every failure on the list in `signoff/pending`.

On a fresh machine two commands do all the set-up, each with an empty HOME if need be:

```
bash .ci/sim    # installs the packages (apt and pip), then the whole-macro pattern at tt
bash .ci/run    # installs the packages, then the tests: make test, as CI runs it
```

Both call `.ci/setup`, which installs make, gawk, patch, time, pytest and numpy and checks that the
tools that the machine provides are there. After it, the make targets below work on their own. Both
were run on a clean clone with an empty HOME: `.ci/run` is the CI run above, and `.ci/sim` ended
with the pattern met at tt in 17.8 CPU minutes.

| Command | What it does |
|---|---|
| `make sim` | the whole-macro pattern bench at tt and 200 MHz, through `signoff sim` |
| `make test` | what CI runs: builds the RTL, the generated netlists and the half column's GDS, runs the tests of the measurement code, `signoff run signoff/mrf.toml` and `signoff run signoff/halfcol.toml`, each timed, and prints `signoff/pending` |
| `make rtl` | compiles `rtl/mrf_seq.sv` for co-simulation |
| `make seq` | the sequencer benches in Icarus, `seq` (the sequencer inside the real-number model, against the step table and a reference of the array) and `seqreset`, through `signoff sim`, each timed |
| `make netlists` | regenerates `netlist/mrf_array.spice`, `netlist/mrf_top.spice` and the pattern and sleep stimulus |
| `make layout` | draws `build/layout/mrf_halfcol.gds` with Magic from `layout/mrf_halfcol.tcl`, and the three-column array `build/layout/mrf_halfcol_x3.gds` from it with `layout/array.py` |
| `make plot` | redraws `doc/mrf_halfcol_layout.png` from the GDS with KLayout |
| `make flow` | the kit's stock OpenROAD flow on the sequencer (sky130hd), through `signoff sim`, timed |
| `make flow-cells` | reruns the flow and rewrites the committed cell list `flow/mrf_seq_cells.txt`, which the sleep figure reads |
| `make curves` | reruns the benches behind the datasheet's curves and redraws `doc/wtr_ss.png`, `doc/wake_tt.png` and `doc/wtr_supply.png` (the last also needs `make crossings`) |
| `make crossings` | the block benches (wtr, droop, snm, hdr, stack) at nine crossings of process, supply, temperature and MIM corner, and the whole-macro sleep bench at ff 1.9 V -40 C (`sweeps/mrf_sweeps.toml`) |
| `make mismatch` | the whole-macro pattern under two fixed-seed mismatch samples at ss and at ff; `JOBS` sets the runs at once |

CI is `.ci/run`, which installs what it uses and calls `make test`. `make signoff` runs as many
simulations at once as there are cores and 6.3 GB of memory each, since a whole-macro run holds
5.6 GiB.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| netlist/ | mrf_halfcol, its three-column array mrf_halfcol_x3, mrf_col, mrf_phase, mrf_ctrl, and the generated mrf_array and mrf_top |
| benches/ | ngspice decks, their Python measurements and the pattern generator |
| rtl/ | the sequencer |
| model/ | the real-number model, its characterisation script and its block decks |
| verif/ | the sequencer's self-checking bench and reset test, and their run script |
| flow/ | the stock flow's configuration, constraints and run script for the sequencer, and the routed cell list |
| layout/ | the Magic script that draws mrf_halfcol, the script that arrays it, and the script of its picture |
| signoff/ | the configurations of the macro and the half column, the locked limits copies and the pending list |
| sweeps/ | the configuration of the crossings and of the pattern under mismatch |
| tests/ | tests of the measurement code, their cases, planted faults |
| doc/ | datasheet, design review, design notes, the curves and the picture of the half column, and the script of the curves |
