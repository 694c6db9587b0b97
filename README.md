# sunretainsram

sunretainsram is a 256-bit SRAM macro, 16 words of 16 bits, for the always-on domain of a
power-management IC in SKY130. It keeps the sequencer's state on the retention rail from 0.8 to
1.0 V over 0 to 70 C. The array uses the differential read-decoupled 8T cell: a 6T core written
through its access nfets, and two nfet_01v8 read devices whose gates are the storage nodes, whose
drains are the read bitlines and whose sources are the row's read wordline. A read never loads the
storage nodes, so the read margin equals the hold margin while sensing stays differential. A
start-up controller writes a checkerboard and searches for the shortest sense delay code that
reads it, then adds one code of margin.

## 1. Block diagram

The figure below shows one access through the macro.

```
 clk rst_n ce we addr din cal_bypass code_in        dout[15:0] ready cal_fail code[2:0]
  |    |    |  |   |   |      |         |               ^        ^      ^        ^
  |    |    v  v   v   v      |         |               |        |      |        |
  |    |  +---------------------+  cal_*  +-------------------------------------+
  |    |  | input_latch x22,    |<--------| sunretainsram_ctrl (hd cells)       |
  |    |  | port mux            |  code   | reset sync, calibration, bypass     |
  |    |  +---------------------+ ------> +-------------------------------------+
  |    +------------------------------------------^                ^ dout
  v          | a_l, a_lb                                           |
 read_timing, row_driver x16 (dynamic select)   write_driver x16 --WBL/WBLB--+
 write_timing | rde -> rwl_footer (cut gate x) --RWL, WWL--> 16x16 sram8t_cell  |
 latch_enable | rde -> replica_row -> delay_chain (x, sae)   | RBL/RBLB        |
  |                                              |           v                 |
  +--- le, wde, wle                              +-> sense_amp x16 -> dout_latch x16
```

## 2. Results

The table gives every row of the specification with the figure that the named run produced.
Rows that are not met, or not built, stand in `signoff/pending` with their reason.

The sign-off judges the bitcell rows (hold_snm, read_snm, write_margin, cell_restore) on the
schematic cell, because the full array with the extracted cell in every place failed calibration
(pending list). The table gives the figures of the extracted cell, by `signoff sim
signoff/sunretainsram.toml cell_margins --corner CORNER --samples 30 -j 2` with the cell's layout
key set; on the schematic cell the same bench gave 243 mV hold and read SNM at sf_0C_0v80 and
138.7 mV write margin at fs_70C_0v80. The pattern rows at tt and the second full_array figure come from
`signoff sim signoff/sunretainsram.toml BENCH --corner CORNER` runs with the extracted cell in the
macro (the schematic periphery, the extracted cell load and estimated wire loads; pattern with
`--samples 2 -j 3`), before the macro went back to the schematic cell. The standby_leakage and
supply_current figures come from `signoff sim signoff/sunretainsram.toml standby --corner
ff_70C_0v80` and `signoff sim signoff/sunretainsram.toml supply --corner tt_27C_0v80` on the rebuilt
read path (schematic, whole macro, controller as kit cells). The other figures come from the first full sign-off run (`bash .ci/run` on
a clean clone), which predates the drawn cell and the extracted cell load.

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| hold_snm, mean - 3 sigma | >= 150 mV | 249.7 mV | sf_0C_0v80, 30 samples | cell_margins | met on the extracted cell; judged on the schematic |
| read_snm, mean - 3 sigma | >= 150 mV | 249.7 mV | sf_0C_0v80, 30 samples | cell_margins | met on the extracted cell; judged on the schematic |
| write_margin, mean - 3 sigma | >= 120 mV | 136.9 mV | fs_70C_0v80, 30 samples | cell_margins | met on the extracted cell; judged on the schematic |
| pattern_errors | 0 | 0 at tt (this netlist); 0 at ff, fs, 72 at ss, 65 at sf (first sign-off run) | all five | pattern | pending |
| pattern_mismatch | 0 | 0 in both samples (splits 256 and 445 mV) | tt_27C_0v80 | pattern | met |
| bitline_split | >= 40 mV | 366 (tt, this netlist); 395 (ff), 221 (fs), -794 (sf), none (ss) from the first run | all five | pattern | pending |
| read_access | <= 60 ns | not measured (46.1 ns at tt) | ss_0C_0v80 | pattern | pending |
| full_array_errors | 0 | 0 on the schematic cell (first sign-off run); 32, cal_fail, with the extracted cell in every place | tt_27C_0v80 | full_array | met on the schematic cell |
| standby_leakage | <= 1.5 uA | 1.239 uA | ff_70C_0v80 | standby | met |
| supply_current | <= 8 uA | 10.09 uA | tt_27C_0v80 | supply | pending |
| model_split | <= 15 % | not built | tt_27C_0v80 | model | pending |
| low_supply (stretch) | 0 | 62 errors | tt_27C_0v80, 0.7 V | pattern | printed only |
| controller and flow rows | | not built | | | pending |

The project's own rows are listed below.

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| cell_restore | <= 100 ns | 74.1 ns, worst of 30 samples | sf_0C_0v80 | cell_margins | met on the extracted cell; judged on the schematic |
| column_read_errors | 0 | 0 | all five | column_read | met |
| column_latch_errors | 0 | 0 | all five | column_read | met |
| write_pulse_nested | >= 1 | 1 | all five | write_path | met |
| write_errors | 0 | 0 | all five | write_path | met |
| write_errors_mismatch | 0 | 0 in every sample | ss_0C_0v80, fs_70C_0v80, 30 samples each | write_path | met |
| write_wordline_end | <= 200 ns | 102.7 (ff) to 129.7 ns (sf) | all five | write_path | met |
| sense_offset, sigma | <= 8 mV | 5.77 (ss) to 6.81 mV (ff) | all five, 30 samples each | sense_offset | met |
| sense_resolve, every sample | <= 6 ns | 2.37 (ff) to 5.84 ns (ss) | all five, 30 samples each | sense_offset | met |

The sense_offset rows come from `signoff sim signoff/sunretainsram.toml sense_offset --corner
CORNER --samples 30 -j 1` at each corner (schematic sense amp and output latch). The StrongARM
sees two 25 fF bitlines held near VDD through 200 kohm, and a search on the difference finds the
input that flips each sample; the resolution time is SAE at 50% to the deciding output at 50% for
40 mV either way.

The write_path rows come from `signoff sim signoff/sunretainsram.toml write_path --corner CORNER
--samples 0 -j 1` at each corner, and the mismatch row from `--samples 30 -j 1`, on the schematic
periphery with the extracted bitcell. The write wordline ends at clk falling, so the clk high time
has a least value. In those runs the write wordline enable rises 29.2 ns before clk falls at
sf_0C_0v80 and 50.1 ns before it at ss_0C_0v80, and the cells flip 15.3 ns (sf) and 13.5 ns (ss)
after the wordline rises. Over the 30 samples at ss_0C_0v80 the slowest flip took 17.6 ns, and
the wordline fell no less than 30.1 ns after the last cell had flipped.

The supply and standby benches feed each block group of the core, and the controller, from a
source of its own, and print each group's current beside the total, named after the group (for
example sense_ua). The supply bench reads a word in every 5 MHz cycle at delay code 2, set through the
bypass, and every read flips all 16 dout bits, because 0x5555 and 0xAAAA alternate. The table
gives each group's current in the two runs named above, against the supply budget of 7.3 uA
(1.45 pC a cycle).

| Group | Blocks | Supply at tt (uA) | Budget (uA) | Standby at ff 70 C (uA) |
|-------|--------|-------------------|-------------|-------------------------|
| sense | sense amps, output latches and dout drivers | 3.378 | 1.75 | 0.173 |
| latch | input latches with the port mux, latch enable | 2.279 | 0.75 | 0.499 |
| delay | delay chain with its code units, SAE driver | 1.992 | 1.00 | 0.043 |
| row | row select, read and write wordline drivers | 1.148 | 0.50 | 0.334 |
| read | read timing and the rde driver | 0.727 | 2.00 | 0.050 |
| bitline | read bitline precharge and equaliser | 0.334 | 0.50 | 0.000 |
| replica | replica row | 0.155 | 0.50 | 0.005 |
| ctrl | controller | 0.077 | 0.25 | 0.003 |
| write | write timing and write drivers | 0.004 | | 0.126 |
| array | 256 bitcells | 0.001 | | 0.006 |
| total | | 10.094 | 7.25 | 1.239 |

Four groups exceed their share, and the design failure note on the supply current says where
their charge goes and what would cut it. No pfet_01v8_lvt is used anywhere in the macro.

The calibrated code was 1 at every corner that calibrated. The first macro's replica_delay bench,
since removed with the pulse generator, gave at tt 6.5 to 7.9 ns from rde to sae and a
split of 456 to 598 mV over codes 0 to 7 (plot below), far above the plan's 35 mV at code 0.

![delay and split against code](doc/plots/replica_delay_tt.png)

## 3. Layout

The bitcell (`sram8t_cell`), a dummy cell (`sram8t_dummy`) and a 4x4 tile of bitcells inside a
ring of 20 dummies (`sram8t_tile`) are drawn by `layout/sram8t_layout.py` under the kit's logic
rules, and `make layout` writes their GDS to `build/layout/`. Odd columns are mirrored in x and
odd rows in y, so that two rows share the n-well, n-tap and vdd rail at one edge, or the p-tap
and vss rail at the other, and every line runs through by abutment. Each cell holds its own
n-tap and p-tap, so the cell and the tile are blocks with their wells tied inside.

![bitcell](doc/plots/sram8t_cell.png)

The read devices sit at the bottom of the cell on one shared rwl diffusion, the pull-downs above
them and the pull-ups in the n-well at the top. The qb and q polys each run through a read, a
pull-down and a pull-up gate, and a poly contact between the pull-down and the pull-up ties each
to the far storage node in local interconnect. The four access fingers of a side form a vertical
strip beside the core: the write bitline takes the three outer diffusions and the storage node
the two inner ones, and a poly spine under the strip joins the gates to the wwl track. In the
dummy every terminal of every transistor is on vss (the pull-ups in the vdd well), so it never
conducts and holds no state, and the lines cross it on metal without touching a device.

The lines are routed as listed below.

| Net | Layer | Direction |
|-----|-------|-----------|
| wwl, rwl | met1 | along the row |
| wbl, wblb, rbl, rblb | met2 | along the column |
| vdd | met1 rail on the top edge, two met2 lines | both |
| vss | met1 rail on the bottom edge, one met2 line | both |

The drawn figures are given below. Area and checks come from `signoff run
signoff/sram8t_cell.toml`, which also holds cell_hold_snm on the extracted cell.

| Item | Figure |
|------|--------|
| cell pitch | 4.52 x 4.845 um (21.9 um2) |
| cell extent, with the implant and well overhang at the shared edges | 23.28 um2 |
| tile extent | 795.2 um2 |
| DRC, KLayout deck and Magic | no violation in the cell, the dummy and the tile |
| LVS | cell and dummy 14 devices and 8 ports, tile 504 devices and 26 ports |
| cell_hold_snm, nominal, extracted cell | 289.8 mV at sf_0C_0v80 (worst), 354.0 mV at tt_27C_0v80 |

The line loads of one cell come from the extracted tile (`signoff extract
signoff/sram8t_cell.toml sram8t_tile`), read at an inner cell by `cells/gen_loads.py`, which
writes `cells/sram8t_load.sp`; `make loads` checks that the committed file is current. Each line
crosses six cell pitches of the tile, so its total is divided by six. The table gives the load
of each line for one pitch: the part to ground takes in the supplies, the storage nodes and the
neighbouring cells' lines, and the rest couples to the cell's own lines.

| Line | Total (fF) | To ground (fF) |
|------|------------|----------------|
| wwl | 1.806 | 1.144 |
| rwl | 1.086 | 0.698 |
| wbl, wblb | 1.218 | 0.947 |
| rbl, rblb | 1.193 | 1.030 |

These replace the estimate of 0.5 fF a cell pitch in `cells/gen_levels.py`, which is still added
on top of them (`signoff/pending`). The access devices' charge in the load is still taken from
the schematic cell at tt.

![tile](doc/plots/sram8t_tile.png)

## 4. Use

The macro's ports are listed below. Commands are sampled on the rising edge of clk.

| Port | Dir | Bits | Function |
|------|-----|------|----------|
| clk | in | 1 | clock; the rising edge fires the access |
| rst_n | in | 1 | asynchronous reset, low for at least two clk edges; its release starts calibration or the bypass |
| cal_bypass | in | 1 | 1 loads code_in and keeps the contents; stable from before rst_n rises until ready |
| code_in | in | 3 | delay code loaded by the bypass; stable as cal_bypass |
| ce | in | 1 | access in this cycle |
| we | in | 1 | 1 writes din, 0 reads |
| addr | in | 4 | word address, set up before clk rises |
| din | in | 16 | write data |
| dout | out | 16 | read data, held until the next read |
| ready | out | 1 | calibration or bypass finished; commands before it are ignored |
| cal_fail | out | 1 | no code read the checkerboard without error |
| code | out | 3 | delay code in use |
| VDD, VSS | supply | | retention rail and ground |

The input latches are transparent while clk is low and no read or write pulse runs. Address and
data must be set up 25 ns before clk rises (the setup used by every bench). Calibration runs 111 clk cycles
after the reset release and overwrites the array; a warm start that must keep the contents releases rst_n
with cal_bypass high and the saved code on code_in.

## 5. Set-up and tests

Two commands set everything up and run it on a fresh machine of this project's kind, with the
kit under `$PDK_ROOT`:

    make        # synthesise the controller, build the co-simulation and run the pattern bench at tt
    make test   # pytest, then signoff run on every configuration in signoff/ (this is CI)

`bash .ci/run` installs the packages that the tests use and then runs `make test`.

The sign-off command `signoff` is a tool that this project needs; it is installed on the
project's machines and is not part of this repository. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

Other targets: `make sim BENCH=cell_margins CORNER=ss_0C_0v80` runs one bench at one corner,
`make layout` draws the bitcell, dummy and tile, `make loads` checks the cell load against the
extracted tile, and `make generate` rewrites the generated netlists and stimulus from their
scripts.

## 6. Repository

| Folder | Contents |
|--------|----------|
| cells | one leaf subcircuit a file, hand-written; `gen_levels.py` and the levels it writes (column, arrays, core, top) |
| layout | the klayout.db script of the bitcell, dummy cell and tile, and the writer of the tile's netlist |
| rtl | the controller, its synthesis script and the writer of its kit-cell netlist |
| benches | ngspice decks, their stimulus generators and generated stimulus, the co-simulation wrapper |
| signoff | the sign-off configuration, the copy of the locked limits, the pending list |
| tests | pytest of the project's scripts and measures, and a controller cycle bench |
| doc | design review table, CPU record, design failure notes, plots and their scripts |

Tools used from the machine: ngspice 45 with d_cosim and Icarus Verilog 13 (ivlng), Yosys with
read_slang, the SKY130 kit (sky130A), KLayout 0.30 with its Python module (in `$PYTHON_EXE`),
Magic and netgen (run by `signoff`), and `signoff`. Python packages: pytest.
