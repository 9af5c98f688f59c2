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

Every figure below is from the schematic (transistor netlists with estimated junctions and wire
loads), from one run of CI (`.ci/run`, which calls `signoff run signoff/mrf.toml -j 4`) at the corner
named: tt 1.8 V 27 C, ss 1.7 V -40 C and ff 1.9 V 105 C. Rows that are not met stand in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Pattern read back wrong, 200 MHz (bits) | 0 | 0 | 0 | 0 | met |
| Cells set, read 1, cleared, read 0 | 256 | 256 | 256 | 256 | met |
| Active power, pattern at 200 MHz (mW) | at most 6 at tt | 4.57 | 3.90 | 6.21 | met |
| Write data to latched rd, same phase (ns) | at most 2.0 at ss | | 1.32 | | met on the schematic, the extracted half column is not drawn yet |
| Column reads and clear, wtr bench (bits) | 0 at ss | | 0 | | met |
| Bitline droop, 16 rwl high, no bit set (mV) | at most 150 at ff | | | 0 | met |
| Bitline dip, 1 written into a row not read (mV) | at most 150 at ff | | | 75.1 | met |
| Hold SNM, worst of 100 mismatch samples, 1.7 V 105 C (mV) | at least 200 | 624 | | | met |
| Setup margin inside the macro (ps) | at least 100 at ss and ff | 153 | 252 | 105 | met |
| vvdd drop during the pattern (mV) | at most 85 at ss | 114 | 102 | 127 | **open** |
| Power-down current, data retained (uA) | at most 4 at ff | 1.87 | 1.59 | 7.06 | **open** |
| Bits lost over power-down and wake-up | 0 at ff | 0 | 0 | 0 | met |
| rd held until rel falls after sleep (bits) | 0 | 0 | 0 | 0 | met |
| Wake-up to the first correct read (ns) | at most 25 | 16.2 | 16.5 | 16.0 | met |
| Supply inrush peak at wake-up (mA) | at most 10 | 9.83 | 7.79 | 9.87 | met |
| Header inrush into its bench load (mA) | at most 10 | 5.23 | 6.77 | 3.28 | met |
| Model write-to-read against transistors | 15 % at tt | | | | **open**, no model yet |
| Sequencer bench, reset test, flow | | | | | **open**, not built yet |

The power-down current is still falling at the end of the sleep bench's window, so the steady value
is lower than the figure (integration notes, section "Sleep current not settled"). The pattern at
250 MHz at ss, a stretch row, is printed by the same run: 0 bits wrong, met. The 2 uA stretch row of
the power-down current is missed (7.06 uA at ff). CI took 57 minutes on an 8-core machine.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice (with XSPICE and the Icarus co-simulation library), Icarus Verilog, Yosys and the sky130A PDK
under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | the whole-macro pattern bench at tt, through `signoff sim` |
| `make test` | what CI runs: builds the RTL and generated netlists, runs the tests of the measurement code, `signoff run signoff/mrf.toml`, and prints `signoff/pending` |
| `make rtl` | compiles `rtl/mrf_seq.sv` for co-simulation |
| `make netlists` | regenerates `netlist/mrf_array.spice`, `netlist/mrf_top.spice` and the pattern stimulus |

CI is `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| netlist/ | mrf_halfcol, mrf_col, mrf_phase, mrf_ctrl, and the generated mrf_array and mrf_top |
| benches/ | ngspice decks, their Python measurements and the pattern generator |
| rtl/ | the sequencer |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code, planted faults |
| doc/ | design review, design notes, datasheet |
