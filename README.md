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

The table gives every row of the specification with the figure of the closing sign-off run
(`bash .ci/run` on a clean clone of 9361905, CPU record section 9) unless the row names another
run. Rows that are not met, or not built, stand in `signoff/pending` with their reason. In that run
every bitcell of every bench is the netlist extracted from the drawn cell (layout key on
sram8t_cell), the array lines carry the extracted capacitance of the cell or of its load and no
wire estimate, and the periphery is the schematic, so signoff reports the macro's rows as met or
missed on the schematic. The pattern bench runs at reltol 1e-3 (design failure note on the
pattern time step).

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| hold_snm, mean - 3 sigma | >= 150 mV | 249.7 mV, extracted cell | sf_0C_0v80, 30 samples | cell_margins | met |
| read_snm, mean - 3 sigma | >= 150 mV | 249.7 mV, extracted cell | sf_0C_0v80, 30 samples | cell_margins | met |
| write_margin, mean - 3 sigma | >= 120 mV | 136.9 mV, extracted cell | fs_70C_0v80, 30 samples | cell_margins | met |
| pattern_errors | 0 | 0 at tt, ff and fs (code 1); 1 at ss (code 1); 30 at sf (code 7) | all five | pattern | pending |
| pattern_mismatch | 0 | 0 in both samples (codes 1 and 2) | tt_27C_0v80, 2 samples | pattern | met |
| bitline_split | >= 40 mV | 44.4 (tt), 43.5 (ss), 48.7 (ff), 83.8 mV (fs); -0.3 mV (sf, code 7) | all five | pattern | pending |
| read_access | <= 60 ns | 139.2 ns (40 ns setup); attempts in doc/read_access.rst | ss_0C_0v80 | pattern | pending |
| full_array_errors | 0 | 0, code 4 | tt_27C_0v80 | full_array | met |
| standby_leakage | <= 1.5 uA | 1.078 uA | ff_70C_0v80 | standby | met |
| supply_current | <= 8 uA | 7.73 uA (19.0 uA on the first macro) | tt_27C_0v80 | supply | met |
| model_split | <= 15 % | not built | tt_27C_0v80 | model | pending |
| low_supply (stretch) | 0 | 55 wrong bits (code 1) | tt_27C_0v80, 0.7 V | pattern | printed only |
| controller_bench | 0 | 0 failures, RTL in Icarus | run once, no corner | controller_bench | met |
| controller_reset | 0 | 0 unknown outputs, RTL in Icarus | run once, no corner | controller_reset | met |
| flow_violations | 0 | 0 | flow's own slow and fast corners | flow | met |
| flow_setup_slow | >= 0 ns | 42.359 ns | ss_n40C_1v28 Liberty | flow | met |
| flow_setup_fast | >= 0 ns | 57.571 ns | ff_n40C_1v95 Liberty | flow | met |
| flow_hold_slow | >= 0 ns | 0.881 ns | ss_n40C_1v28 Liberty | flow | met |
| flow_hold_fast | >= 0 ns | 0.108 ns | ff_n40C_1v95 Liberty | flow | met |

The mismatch samples split 20.5 and 33.5 mV at their least far-row read, below the 40 mV of
bitline_split, which judges the nominal devices only; the rows on split with mismatch are not
built (pending list). The full array calibrated to code 4 where the reduced array gives code 1.
It runs at the sign-off's own tolerances (reltol 3e-3, trtol 3), at which the pattern bench
rejected passing codes, so its code is not taken as the design's.

The project's own rows are listed below, from the same run.

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| cell_restore | <= 100 ns | 74.1 ns, worst of 30 samples, extracted cell | sf_0C_0v80 | cell_margins | met |
| column_read_errors | 0 | 0 | all five | column_read | met |
| column_latch_errors | 0 | 0 | all five | column_read | met |
| read_split_code1 | 40 to 150 mV | 54.3 (sf) to 95.1 mV | all five | read_path | met |
| read_floor_code1 | >= 0.5 V | 0.638 (fs) to 0.689 V | all five | read_path | met |
| idle_rwl | >= 0.7 V | 0.789 V | sf_0C_0v80 | read_path | met |
| read_path_errors | 0 | 0 | all five | read_path | met |
| write_pulse_nested | >= 1 | 1 | all five | write_path | met |
| write_errors | 0 | 0 | all five | write_path | met |
| write_errors_mismatch | 0 | 0 in every sample | ss_0C_0v80, fs_70C_0v80, 10 samples each | write_path | met |
| write_wordline_end | <= 200 ns | 103.6 to 130.9 ns (sf) | all five | write_path | met |
| sense_offset, sigma | <= 8 mV | 5.64 to 6.60 mV (ff) | all five, 30 samples each | sense_offset | met |
| sense_resolve, every sample | <= 6 ns | 1.69 to 5.71 ns (ss) | all five, 30 samples each | sense_offset | met |

The read_path bench reads the far row after its neighbour at every delay code, codes 0 to 2 at 5
MHz and codes 3 to 7 at the 1.25 MHz calibration clock, with dout taken where the controller
registers it. With the delay chain of seven read-device copies on 60 fF units, the split at SAE
grows by 15 to 18 mV a code at sf_0C_0v80, by 19 to 28 mV a code at tt_27C_0v80 and ss_0C_0v80, and
by up to 60 mV a code at fs_70C_0v80, from 28.3 mV at code 0 (tt) to 152 (sf) to 206 mV (tt) at
code 7. At ss_0C_0v80 the stages of a read at code 1 take 19.2 ns from the address pin to the
latch, then 8.4 ns clk to rde, 8.0 ns rde to RWL, 56.7 ns RWL to SAE, 12.8 ns to the sense amp's
decision and 9.9 ns to the last dout. SAE at code 7 comes 214 ns after clk rises there, so
calibration needs a clk high time of 400 ns at 0.8 V. A 2 ns largest step moved the code 0 split at
tt from 28.5 to 41.6 mV on the earlier delay chain, so the bench keeps 1 ns.

Before the cuts, on the extracted cell (runs rp_ext_tt and rp_ext_ss), the split at code 1 is 68.7 mV in the load
columns and 65.9 mV in the far column at tt, where the schematic far column gave 102 mV against
60.3 mV in the load columns (run rp7_tt). The far column is now loaded as heavily as the others.
At ss_0C_0v80 the stages of a read at code 1 take 19.2, 8.7, 8.5, 59.9, 14.2 and 11.1 ns in the
order above, 153.3 ns from the address pin to the last dout.

The pattern bench runs the reduced array: the far row and column as transistor cells and the
others as the extracted cell load. It calibrates to code 1 and reads every word at tt, ff and fs.
At ss_0C_0v80 one bit of the 38 reads is wrong at code 1, and at sf_0C_0v80 calibration rejects
codes 0 to 5 and gives code 7, whose sense enable comes after the 100 ns clk high time of the
5 MHz reads, although read_path reads codes 0 to 2 right at 5 MHz there. Both are open (pending
list).

The sense_offset rows come from `--samples 30 -j 1` at each corner (schematic sense amp and output
latch): the StrongARM sees two 25 fF bitlines held near VDD through 200 kohm, and a search on the
difference finds the input that flips each sample. The write_path rows come from `--samples 0`
and `--samples 10` runs on the schematic periphery with the extracted bitcell load; the write
wordline ends at clk falling, so the clk high time has a least value.

The controller rows come from logic simulation of the RTL in Icarus, not from the model, a
schematic or a layout, in the runs `signoff sim signoff/sunretainsram.toml controller_bench` and
`signoff sim signoff/sunretainsram.toml controller_reset`, each made once with no corner. The
controller bench runs the controller against a behavioural array of 16 words whose reads flip each
bit with a chance set for each delay code by an error profile, a table of code and bit error rate.
The profiles in `tests/cases/controller` give a first passing code of 0 to 7, no passing code, and
rates between 0 and 1. For each profile the bench holds the four probes and the verify read to a
binary search fed with the errors that it injected, and checks the code with its margin, cal_fail,
the checkerboard writes, ready on the 111th clk edge, the random user commands kept out of the
array until ready, the port's return to the user, user writes and reads, and a gated clock that
stays low after ready. Sixteen warm starts follow, one at each code_in and eight released within
1 ns of a clk rising or falling edge with cal_bypass high. Every failing check is printed as a miss
and counted in the failures figure. Its first run found the fourth probe at code 0 when no code
passes, which the failure note on the fourth probe describes. The supply and standby figures above
come from the controller synthesized after that fix.

The reset test starts one controller with every state and input unknown and rst_n falling from
unknown, and another with rst_n low from time zero, which gives no falling edge in a logic
simulation. It counts, for each output, the unknown values seen 1 ns after every clk edge once reset
has been held across two rising edges, through calibration, a reset while the clock gate is asleep
and a reset in the search followed by a warm start. The clock starts only after rst_n falls,
because an edge while rst_n is unknown takes the run branch of every flop in an RTL simulation and
would hide a flop without reset.

The supply and standby benches feed each block group of the core, and the controller, from a
source of its own, and print each group's current beside the total, named after the group (for
example sense_ua). The supply bench reads a word in every 5 MHz cycle at delay code 2, set through the
bypass, and every read flips all 16 dout bits, because 0x5555 and 0xAAAA alternate. The table
gives each group's current in the closing sign-off run (extracted cell), against the supply budget of 7.3 uA (1.45 pC a cycle). The column before the
cuts comes from supply and standby runs on the schematic cell and the read path that still ended the read at the far column's
completion; the present read path has no supply figure from before the cuts.

| Group | Blocks | Supply at tt (uA) | Before the cuts (uA) | Budget (uA) | Standby at ff 70 C (uA) |
|-------|--------|-------------------|----------------------|-------------|-------------------------|
| sense | sense amps, output latches and dout drivers | 3.143 | 3.378 | 1.75 | 0.091 |
| delay | delay chain with its code units, SAE driver | 1.379 | 1.992 | 1.00 | 0.043 |
| latch | input latches with the port mux, latch enables | 1.104 | 2.279 | 0.75 | 0.426 |
| row | row select, read and write wordline drivers | 1.000 | 1.148 | 0.50 | 0.334 |
| read | read timing and the rde driver | 0.611 | 0.727 | 2.00 | 0.043 |
| bitline | read bitline precharge and equaliser | 0.300 | 0.334 | 0.50 | 0.000 |
| replica | replica row | 0.109 | 0.155 | 0.50 | 0.005 |
| ctrl | controller | 0.078 | 0.077 | 0.25 | 0.003 |
| write | write timing and write drivers | 0.004 | 0.004 |  | 0.126 |
| array | 256 bitcells | 0.002 | 0.001 |  | 0.006 |
| total |  | 7.728 | 10.094 | 7.25 | 1.078 |

The total meets the specification's 8 uA, with all 32 reads right and every cell at its rail, but
not the design budget of 7.3 uA. The sense, delay, latch and row groups still exceed their
share, while the read, bitline and replica groups stay well inside theirs. The design failure note
on the supply current gives the five changes that cut the charge and what each one saved. No
pfet_01v8_lvt is used anywhere in the macro.

The controller goes through the stock OpenROAD-flow-scripts flow for sky130hd by `flow/run.sh`,
which the flow bench starts in its own run folder. The flow synthesises the controller's RTL with
Yosys, places it, builds the clock tree, routes it and extracts the routed wires, repairing timing
at two corners: slow, the kit's ss_n40C_1v28 Liberty, and fast, its ff_n40C_1v95 Liberty. The kit
has no Liberty at 0.8 V, so the slow corner is its lowest-supply slow view, and these slacks do not
cover the controller on the retention rail. OpenSTA then times the routed netlist with its
extracted parasitics at each corner in a session of its own, with a 5 % derate (0.95 early, 1.05
late) on every delay. The clock period is 200 ns, the 5 MHz user clock. Calibration runs at
1.25 MHz at most, but the reset synchroniser, the clock gate latch and cal_sel run on clk at the
user clock, and a bypass start runs the sequencer on it, so the faster clock is the one that
binds. Every input and output is given 40 ns of the cycle outside the controller, the address and
data setup of the macro's input latches. Clock uncertainty is 1 ns for setup and 0.1 ns for hold,
and the flow repairs hold to a margin of 0.1 ns.

The table gives the figures of the run `signoff sim signoff/sunretainsram.toml flow --out
build/signoff/flw`, on the RTL with the search bound fix, which come from the flow's own routed and extracted layout, not from a
simulation.

| Figure | Value | Worst path |
|--------|-------|------------|
| detailed-route violations | 0 | |
| nets with antenna violations | 0 | |
| setup slack, slow | 42.359 ns | cal_sel, launched at clk falling, to its output port |
| setup slack, fast | 57.571 ns | cal_sel to its output port |
| hold slack, slow | 0.881 ns | |
| hold slack, fast | 0.108 ns | |
| cells after synthesis | 258 | |
| CPU time of the flow | 3.5 min (211.4 s) in 2.0 min of wall time on two cores | |

The routed netlist is the flow's own synthesis. The transistor benches simulate the netlist that
`rtl/synth.tcl` writes, and the transistor run of the routed controller against the macro's dout
timing at 0.8 V is still open (pending list).

## 3. Layout

The bitcell (`sram8t_cell`), a dummy cell (`sram8t_dummy`) and two tiles of bitcells inside a
ring of dummies, 4x4 (`sram8t_tile`, 20 dummies) and 8x8 (`sram8t_tile8`, 36 dummies), are drawn
by `layout/sram8t_layout.py` under the kit's logic rules, and `make layout` writes their GDS to
`build/layout/`. Odd columns are mirrored in x and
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
| tile extent | 795.2 um2 (4x4), 2201.2 um2 (8x8) |
| DRC, KLayout deck and Magic | no violation in the cell, the dummy and both tiles |
| LVS | cell and dummy 14 devices and 8 ports, 4x4 tile 504 devices and 26 ports, 8x8 tile 1400 devices and 50 ports |
| cell_hold_snm, nominal, extracted cell | 289.8 mV at sf_0C_0v80 (worst), 354.0 mV at tt_27C_0v80 |

The line loads of one cell come from the two extracted tiles (`signoff extract
signoff/sram8t_cell.toml sram8t_tile sram8t_tile8`). `cells/gen_loads.py` reads each line at the
inner row or column of index 1 in both tiles and divides the difference by the four pitches that
the 8x8 tile adds, so the dummy pitches and the line ends cancel. Lines that cross meet once in
every cell, so their coupling is summed over the crossed lines before the difference is taken.
The script writes `cells/sram8t_load.sp`, and `make loads` checks that the committed file is
current. The table gives the load of each line for one pitch (extracted layout). The part to
ground takes in the supplies, the storage nodes and the neighbouring cells' lines, and the rest
couples to the cell's own lines.

| Line | Total (fF) | To ground (fF) |
|------|------------|----------------|
| wwl | 2.100 | 1.439 |
| rwl | 1.111 | 0.724 |
| wbl, wblb | 1.346 | 1.062 |
| rbl, rblb | 1.243 | 1.073 |

The extracted bitcell carries about the same line capacitance inside its own netlist, so the
generated arrays and the write_path bench add no estimate to the array lines. The load holds each
side's access devices as one nfet of 2.2/0.25, the summed width and junctions of the cell's four
fingers, with its source on a node of its own, so it carries no DC current while its charge
follows the corner. In a stand-alone ngspice deck on the kit's combined models (outside the
repository), its write-bitline charge equals the cell's within 0.2 % at the five corners and its
wwl charge is within 2.2 % of a cell that keeps its data. Its read gates are tied to vdd or vss,
which the design failure note on the load read gates shows to be pessimistic for the transistor
column at sf 0 C.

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

The input latches are transparent while clk is low and no read or write pulse runs, and the 16 data
latches only while we is high as well. Address and data must be set up 40 ns before clk rises (the
setup of the pattern benches; the latch takes 29 ns at sf 0 C), and we with them for a write: we
rising together with din reaches the data latch output in 26.3 ns at ss 0 C, as din does with we
already high. At sf 0 C, in a write that follows a write, le reopens 79 ns after clk falls, and din
then reaches the data latch output 32 ns after the next clk rising, inside the write (write_path).
The data latches close 36.9 ns after clk rises at ss 0 C and 42.6 ns at sf 0 C, against 15.1 and
18.8 ns for the address latches, so din must be held that long. A read ends at clk falling, so the
clk high time must cover the read at the code in use. Calibration runs 111 clk cycles after the
reset release and overwrites the array. At 0.8 V its clock must not exceed 1.25 MHz (400 ns clk
high), because the longest code decides 214 ns after clk rises at ss 0 C. A warm start that must
keep the contents releases rst_n with cal_bypass high and the saved code on code_in.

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
extracted tile, `make flow` runs the controller through the OpenROAD flow in `build/flow` and
prints its figures, and `make generate` rewrites the generated netlists and stimulus from their
scripts.

`make crossings` runs each block's shortest bench once, outside CI, at the corners where the
ranges cross (the five process corners at 1.0 V, slow and hot and fast and cold at 0.8 V, and
passives against transistors at 0.8 V), and the pattern bench at ss 0 C and ff 70 C at 1.0 V.
`crossings/crossings.toml` takes the sign-off configuration whole and adds those corners, and CI
never reads it, so `signoff sim` judges every row of a bench at each crossing. `doc/gen_crossings.py`
copies signoff's results table of each run, failures too, into `doc/crossings.rst`. No record of
the present netlists exists yet (pending list).

## 6. Repository

| Folder | Contents |
|--------|----------|
| cells | one leaf subcircuit a file, hand-written; `gen_levels.py` and the levels it writes (column, arrays, core, top) |
| layout | the klayout.db script of the bitcell, dummy cell and tile, and the writer of the tile's netlist |
| rtl | the controller, its synthesis script and the writer of its kit-cell netlist |
| flow | the controller's configuration and constraints for the OpenROAD flow, its run script and the reader of its reports |
| benches | ngspice decks, their stimulus generators and generated stimulus, the co-simulation wrapper, the controller's Icarus benches |
| signoff | the sign-off configuration, the copy of the locked limits, the pending list |
| crossings | the configuration of the crossing corners, outside CI |
| tests | pytest of the project's scripts and measures, a controller cycle bench, and the error profiles of the controller bench |
| doc | design review table, CPU record, generator of the crossings record, design failure notes, plots and their scripts |

Tools used from the machine: ngspice 45 with d_cosim and Icarus Verilog 13 (ivlng), Yosys with
read_slang, the SKY130 kit (sky130A), KLayout 0.30 with its Python module (in `$PYTHON_EXE`),
Magic and netgen (run by `signoff`), OpenROAD 26Q2 with OpenROAD-flow-scripts (in `$FLOW_HOME`),
and `signoff`. Python packages: pytest.
