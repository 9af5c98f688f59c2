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
| sleep | in | 1 | vdd | power-down request, sampled by the rising edge of clk, changing only while clk is high |
| rst_n | in | 1 | vdd | sequencer reset, asserted asynchronously, leaves the macro asleep |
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
the phase generator, the header and the sequencer's cells come from their SPICE netlists, with
wire loads taken from the extraction of the drawn half column. Rows that are not met stand in
`signoff/pending`.

@@RESULTS@@

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with XSPICE and the Icarus co-simulation library), Icarus Verilog, Yosys, Magic, Netgen,
KLayout's Python module (for the layout picture) and the sky130A PDK under `$PDK_ROOT`. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has every failure on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | the whole-macro pattern bench at tt, through `signoff sim` |
| `make test` | what CI runs: builds the RTL, the generated netlists and the half column's GDS, runs the tests of the measurement code, `signoff run signoff/mrf.toml` and `signoff run signoff/halfcol.toml`, each timed, and prints `signoff/pending` |
| `make rtl` | compiles `rtl/mrf_seq.sv` for co-simulation |
| `make netlists` | regenerates `netlist/mrf_array.spice`, `netlist/mrf_top.spice` and the pattern and sleep stimulus |
| `make layout` | draws `build/layout/mrf_halfcol.gds` with Magic from `layout/mrf_halfcol.tcl` |
| `make plot` | redraws `doc/mrf_halfcol_layout.png` from the GDS with KLayout |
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
| layout/ | the Magic script that draws mrf_halfcol and the script of its picture |
| signoff/ | the configurations of the macro and the half column, the locked limits copies and the pending list |
| sweeps/ | the configuration of the crossings and of the pattern under mismatch |
| tests/ | tests of the measurement code, their cases, planted faults |
| doc/ | design review, design notes and the picture of the half column |
