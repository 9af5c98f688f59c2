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
`signoff run signoff/mrf.toml` with `-j` set from cores and memory, then `signoff run signoff/halfcol.toml`) at the corner named:
tt 1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C. Every bench simulates the half column mrf_halfcol
from its drawn layout, extracted with capacitance only; the other half of each column, the drivers,
the phase generator, the header and the sequencer's output buffers come from their SPICE netlists,
with wire loads taken from the extraction of the drawn half column, and the sequencer runs in Icarus
Verilog through ngspice's co-simulation. Rows that are not met stand in
`signoff/pending`.

Figures of the macro, from `signoff run signoff/mrf.toml` in that CI run:

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Pattern read back wrong, 200 MHz (bits) | 0 | 0 | 0 | 0 | met |
| Cells set, read 1, cleared, read 0 | at least 256 | 256 | 256 | 256 | met |
| Active power, pattern at 200 MHz (mW) | at most 6 at tt | 5.78 | 4.96 | 7.55 | met |
| Write data to latched rd, same phase (ns) | at most 2.0 at ss | | 1.744 | | met |
| Column reads and clear, wtr bench (bits) | 0 at ss | | 0 | | met |
| Bitline droop, 16 rwl high, no bit set (mV) | at most 150 at ff | | | 1.63 | met |
| Bitline dip, 1 written into a row not read (mV) | at most 150 at ff | | | 62.4 | met |
| Hold SNM, worst of 100 mismatch samples, 1.7 V 105 C (mV) | at least 200 | 624.3 | | | met |
| Setup margin inside the macro (ps) | at least 100 at ss and ff | 189.7 | 310.9 | 119.8 | met |
| vvdd drop during the pattern (mV) | at most 85 at ss | 75.9 | 64.7 | 83.9 | met |
| Power-down current, data retained (uA) | at most 4 at ff, stretch 2 | 0.080 | 0.077 | 0.376 | met, stretch met |
| Power-down current settled, last cycle against the one before (%) | at most 5 | 1.1 | 0.99 | 0.25 | met |
| Bits lost over power-down and wake-up | 0 at ff | 0 | 0 | 0 | met |
| rd held until rel falls after sleep (bits) | 0 | 0 | 0 | 0 | met |
| Wake-up to the first correct read (ns) | at most 25 | 16.4 | 16.8 | 16.1 | met |
| Supply inrush peak at wake-up, largest wake step (mA) | at most 10, each step at most 8.5 | 7.34 | 5.75 | 7.72 | met |
| Header inrush into its 10 pF bench load (mA) | at most 10 | 7.69 | 6.21 | 7.12 | met |
| Pattern at 250 MHz read back wrong, stretch (bits) | 0 at ss | | 0 | | met |
| Write-to-read, worst of 3 mismatch samples (ns) | at most 2.0 at ss | | 1.762 | | met |
| Column reads and clear, 3 mismatch samples (bits) | 0 at ss | | 0 | | met |
| Bitline droop, worst of 3 mismatch samples (mV) | at most 150 at ff | | | 1.66 | met |
| Bitline dip, worst of 3 mismatch samples (mV) | at most 150 at ff | | | 60.7 | met |
| Model write-to-read against transistors (%) | at most 15 at tt | 9.69 | 10.44 | | met |
| Model write-to-read, stages summed (ns) | at most 2.0 at ss | 1.129 | 1.562 | | met |
| Model read wordline to half bitline, bypass (ns) | at most 0.35 at ss | 0.227 | 0.273 | | met |
| Sequencer bench around the model, failures | 0 | 0 | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | met |
| Sequencer routed with the stock flow, violations | 0 | 0 | | | met |
| Sequencer setup / hold slack, slow Liberty corner, 5 % derate (ns) | at least 0 | 0.100 / 0.209 | | | met |
| Sequencer setup / hold slack, fast Liberty corner (ns) | at least 0 | 0.314 / 0.053 | | | met |
| Clock-gating setup / hold at the root OR gate (ns) | at least 0 | 0.100 / 0.066 | | | met |
| Inputs that the clk pin drives in the routed sequencer | exactly 1 | 1 | | | met |

Only the limit's corner is judged where one is named; the other corners are printed by the same
benches. The model's figures at tt and ss come from its characterisation bench; its write-to-read is
summed from block benches and compared with the whole-column wtr deck at the same corner. The
sequencer's rows are logic and Liberty results: the sequencer bench runs 100,000 cycles of random
traffic around the model at its default tt delays, and the flow times the routed netlist at the
kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty. The sleep current at ff adds the sequencer's 0.296 uA,
a Liberty estimate of the routed cells, to the transistors' 0.080 uA.

`signoff run signoff/mrf.toml` ends in `SIGNOFF OPEN`: every row is met, and the one open item is a
planted fault that one of its rows does not catch. The planted faults:

| Fault | Slip | Caught by |
|---|---|---|
| F1 | wwl_a and wwl_a_n exchanged on the read-stack selects of mrf_cell | column reads at ss (`column_function`), and lvs of the half column |
| F2 | the keeper of mrf_pch at minimum length | the model's bitline stage at ss (0.366 ns against 0.35); **not** the model's write-to-read at ss (1.727 ns against 2.0), listed in `signoff/pending` |
| F3 | the keeper gate of the drawn half column on the wrong net | lvs of the half column |
| F4 | segments 2 and 3 of the header turned on a step late, so run rises before they conduct | the sequencer bench (`sequencer_bench`) |

The drawn half column, from `signoff run signoff/halfcol.toml` in the same CI run:

| Figure | Value |
|---|---|
| Area | 449.5 um², 8.5 x 52.9 um, 56.2 um² a bit |
| Wiring capacitance, extracted | 221.3 fF |
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 184 devices and 64 ports match |
| Write data to latched rd at ss, the kit's cells also from their extraction (ns) | 1.861, limit 2.0 |

Outside CI, on the same netlists and the extracted half column:

- `make mismatch`: the whole-macro pattern under two fixed-seed mismatch samples at ss and at ff
  reads back without error and checks all 256 cells in every sample; the smallest setup margin is
  114.1 ps (ff, sample 1, against 119.8 ps nominal).
- `make crossings`: every block row is met at ff 1.7 V 105 C, ff 1.9 V -40 C, ss 1.7 V 105 C, sf
  and fs at 1.7 V -40 C and 1.9 V 105 C, and the MIM corners against the opposite transistor
  corners. The closest are the header's inrush, 9.37 mA at ff 1.9 V -40 C, and write-to-read,
  1.766 ns at ss 1.7 V 105 C. The whole-macro sleep bench at ff 1.9 V -40 C meets every row, with
  a largest wake step of 8.29 mA.

The corner notes (`doc/notes/corners.rst`) hold the tables, and the design notes the figures
before the half column was drawn. The datasheet (`doc/datasheet.rst`) gathers these figures with
the curves, the timing and the use of the model. The CI run took 70 minutes on 8 cores with three
simulations at once; its simulations took 158.3 CPU minutes for `signoff/mrf.toml` (the pattern at
ss, the longest run, about 29; the model bench about 2.5 a corner, the flow 3.2, the sequencer
bench about 2.3) and 3.1 for `signoff/halfcol.toml`, 161.4 in all, within the 180 CPU minutes
allowed.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with XSPICE and the Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout's Python module (for the layout
picture), matplotlib (for the datasheet's curves only) and the sky130A PDK under `$PDK_ROOT`. The
datasheet is `doc/datasheet.rst`. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has every failure on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | the whole-macro pattern bench at tt, through `signoff sim` |
| `make test` | what CI runs: builds the RTL, the generated netlists and the half column's GDS, runs the tests of the measurement code, `signoff run signoff/mrf.toml` and `signoff run signoff/halfcol.toml`, each timed, and prints `signoff/pending` |
| `make rtl` | compiles `rtl/mrf_seq.sv` for co-simulation |
| `make seq` | the sequencer benches in Icarus, `seq` (the sequencer inside the real-number model, against the step table and a reference of the array) and `seqreset`, through `signoff sim`, each timed |
| `make netlists` | regenerates `netlist/mrf_array.spice`, `netlist/mrf_top.spice` and the pattern and sleep stimulus |
| `make layout` | draws `build/layout/mrf_halfcol.gds` with Magic from `layout/mrf_halfcol.tcl` |
| `make plot` | redraws `doc/mrf_halfcol_layout.png` from the GDS with KLayout |
| `make flow` | the kit's stock OpenROAD flow on the sequencer (sky130hd), through `signoff sim`, timed |
| `make flow-cells` | reruns the flow and rewrites the committed cell list `flow/mrf_seq_cells.txt`, which the sleep figure reads |
| `make curves` | reruns the benches behind the datasheet's curves and redraws `doc/wtr_ss.png`, `doc/wake_tt.png` and `doc/wtr_supply.png` (the last also needs `make crossings`) |
| `make crossings` | the block benches at nine crossings of process, supply, temperature and MIM corner, and the whole-macro sleep bench at ff 1.9 V -40 C (`sweeps/mrf_sweeps.toml`) |
| `make mismatch` | the whole-macro pattern under two fixed-seed mismatch samples at ss and at ff; `JOBS` sets the runs at once |

CI is `.ci/run`, which installs what it uses and calls `make test`. `make signoff` runs as many
simulations at once as there are cores and 6.3 GB of memory each, since a whole-macro run holds
5.6 GiB.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| netlist/ | mrf_halfcol, mrf_col, mrf_phase, mrf_ctrl, and the generated mrf_array and mrf_top |
| benches/ | ngspice decks, their Python measurements and the pattern generator |
| rtl/ | the sequencer |
| model/ | the real-number model, its characterisation script and its block decks |
| verif/ | the sequencer's self-checking bench and reset test, and their run script |
| flow/ | the stock flow's configuration, constraints and run script for the sequencer, and the routed cell list |
| layout/ | the Magic script that draws mrf_halfcol and the script of its picture |
| signoff/ | the configurations of the macro and the half column, the locked limits copies and the pending list |
| sweeps/ | the configuration of the crossings and of the pattern under mismatch |
| tests/ | tests of the measurement code, their cases, planted faults |
| doc/ | datasheet, design review, design notes, the curves and the picture of the half column, and the script of the curves |
