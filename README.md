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

The macro reads on the kit's low-threshold periphery. Its controller starts on a 250 kHz start-up
clock, and the user port runs at 5 MHz after ready. In the last whole sign-off run every locked row
is met except those listed here:

- bitline_split is not met: 34.1 mV at ss_0C_0v80 against 40 mV, from the transistor column
  in rows of load cells (pending list).
- model_split is not met: the read model's split at code 1 lies 19.4 % below the transistors' at
  tt_27C_0v80 (51.9 against 64.4 mV, model bench, one `signoff sim` run; model note).

The stretch row low_supply reads every word at 0.7 V (code 1, least split 23.7 mV). Of the
project's own rows, standby at fs_70C_0v80 is not met in either pin state, the least step of
the split from one delay code to the next is 19.9 mV at sf_0C_0v80 against 20 mV, and the
calibration start on the kit-cell controller has not yet been run to the end on the present
controller netlist.

The table gives every row of the specification with the figure of the last whole sign-off run
(`bash .ci/run` on a clean clone of f63602b, with the present controller netlist and calibration
on the 250 kHz start-up clock; CPU record, section 10). Rows that are not met, or not built,
stand in `signoff/pending` with their reason. In that run every bitcell is the netlist extracted
from the drawn cell, the array lines carry the extracted capacitance of the cell or of its load,
and the periphery is the schematic, so signoff reports the macro's rows as met or missed on the
schematic.

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| hold_snm, mean - 3 sigma | >= 150 mV | 249.7 mV, extracted cell | sf_0C_0v80, 30 samples | cell_margins | met |
| read_snm, mean - 3 sigma | >= 150 mV | 249.7 mV, extracted cell | sf_0C_0v80, 30 samples | cell_margins | met |
| write_margin, mean - 3 sigma | >= 120 mV | 136.9 mV, extracted cell | fs_70C_0v80, 30 samples | cell_margins | met |
| pattern_errors | 0 | 0 at every corner (code 1; code 3 at sf_0C_0v80); at sf_0C_0v80 consecutive writes fail when we, din, ce and the address change between the setup and hold windows (a word lost, or written with the previous word's data), which the pattern's stimulus does not do | all five | pattern | met |
| pattern_mismatch | 0 | 0 in both samples (code 1; least splits 26.8 and 24.6 mV) | tt_27C_0v80, 2 samples | pattern | met |
| bitline_split | >= 40 mV | 34.1 (ss), 43.8 (tt), 54.4 (sf, code 3), 71.9 (ff), 66.6 mV (fs); at ss, tt and fs from the first user read after the start-up clock | all five | pattern | not met |
| read_access | <= 60 ns | 58.8 ns (16.9 ns setup at the pins), dout load one sky130_fd_sc_hd__buf_2 input a pin and no wire (the pattern run leaves out the controller's own input on dout) | ss_0C_0v80 | pattern | met |
| full_array_errors | 0 | 0, code 1 | tt_27C_0v80 | full_array | met |
| standby_leakage | <= 1.5 uA | 1.081 uA | ff_70C_0v80 | standby | met |
| supply_current | <= 8 uA | 7.742 uA | tt_27C_0v80 | supply | met |
| model_split | <= 15 % | 19.4 %: model 51.9 mV from block runs, transistors 64.4 mV (schematic periphery, extracted cell) at code 1 | tt_27C_0v80 | model | not met |
| low_supply (stretch) | 0 | 0 wrong bits, code 1 (least split 23.7 mV) | tt_27C_0v80, 0.7 V | pattern | met, printed only |
| controller_bench | 0 | 0 failures, RTL in Icarus | run once, no corner | controller_bench | met |
| controller_reset | 0 | 0 unknown outputs, RTL in Icarus | run once, no corner | controller_reset | met |
| flow_violations | 0 | 0 | flow's own slow and fast corners | flow | met |
| flow_setup_slow | >= 0 ns | 43.459 ns | ss_n40C_1v28 Liberty | flow | met |
| flow_setup_fast | >= 0 ns | 57.679 ns | ff_n40C_1v95 Liberty | flow | met |
| flow_hold_slow | >= 0 ns | 1.857 ns | ss_n40C_1v28 Liberty | flow | met |
| flow_hold_fast | >= 0 ns | 0.101 ns | ff_n40C_1v95 Liberty | flow | met |

The project's own rows are listed below. cell_restore, the column_read rows and
standby_leakage_fs come from the same run. The others come from the closing run of d9654c4, before
they moved outside CI, except startup_bypass_errors, whose figures come from one `signoff sim
signoff/sunretainsram.toml startup_bypass --corner NAME` run at each corner on the present
netlists (schematic core, reduced array with the extracted cell, controller as kit cells). The
controller netlist changed after the d9654c4 run (its clock buffers are described below), so the
standby_pins_high figures are those of the netlist before.

CI judges cell_restore, column_read_errors, column_latch_errors and standby_leakage_fs. The other
rows of this table stand in `characterise/characterise.toml` (`make characterise`) and
`startup/startup.toml` (`make startup`), outside CI, because their runs do not fit CI's CPU
budget beside the specification's rows (CPU record, section 6); the pending list names them.

| Row | Limit | Figure | Corner | Bench | Status |
|-----|-------|--------|--------|-------|--------|
| cell_restore | <= 100 ns | 74.1 ns, worst of 30 samples, extracted cell | sf_0C_0v80 | cell_margins | met |
| column_read_errors | 0 | 0 | all five | column_read | met |
| column_latch_errors | 0 | 0 | all five | column_read | met |
| read_split_code0 | >= 24 mV | 31.7 (ss) to 54.0 mV | all five | read_path | met |
| read_split_step | >= 20 mV | 19.9 (sf), 21.7 (ss) to 32.6 mV (fs) | all five | read_path | not met |
| read_split_code1 | 40 to 150 mV | 53.5 (ss) to 83.2 mV | all five | read_path | met |
| read_floor_code1 | >= 0.5 V | 0.631 (ff) to 0.685 V | all five | read_path | met |
| read_decide_code7 | <= 90 ns | 14.3 to 79.3 ns (ss) | all five | read_path | met |
| idle_rwl | >= 0.7 V | 0.789 V | sf_0C_0v80 | read_path | met |
| read_path_errors | 0 | 0 | all five | read_path | met |
| write_pulse_nested | >= 1 | 1 | all five | write_path | met |
| write_errors | 0 | 0 | all five | write_path | met |
| write_errors_mismatch | 0 | 0 in every sample, 30 samples each (one `signoff sim characterise/characterise.toml write_path` run on the present netlists) | ss_0C_0v80, fs_70C_0v80 | write_path | met |
| write_wordline_end | <= 200 ns | 102.7 to 121.9 ns (sf) | all five | write_path | met |
| sense_offset, sigma | <= 8 mV | 5.37 to 5.94 mV (ff) | all five, 30 samples each | sense_offset | met |
| sense_resolve, every sample | <= 6 ns | 1.64 to 4.95 ns (ss) | all five, 30 samples each | sense_offset | met |
| setup_errors | 0 | 0 at 16.9 ns (ss) and 18.6 ns (sf) at the pins; least 14.0 and 13.6 ns | ss_0C_0v80, sf_0C_0v80 | setup | met |
| hold_errors | 0 | 0 at 14.2 ns (sf) and 16.1 ns (ff) address hold, 26.2 and 28.1 ns din hold, at the pins | sf_0C_0v80, ff_70C_0v80 | hold | met |
| standby_pins_high | <= 1.5 uA | 1.310 uA (ff), 2.077 uA (fs) | ff_70C_0v80, fs_70C_0v80 | standby_high | not met |
| standby_leakage_fs | <= 1.5 uA | 1.741 uA | fs_70C_0v80 | standby | not met |
| startup_bypass_errors | 0 | 0 at every corner, ready on the fourth start-up edge: at sf and fs on the present controller netlist, at tt, ss and ff, and at tt_27C_1v00, ss_0C_1v00, ff_70C_1v00, ss_70C_0v80 and ff_0C_0v80, on the netlist before it (one `signoff sim startup/startup.toml` run each) | all five | startup_bypass | met |
| startup_calibration_errors | 0 | not run to the end on the present controller netlist; on the netlist before it 0 at tt and ss (code 1, as the RTL) and 18 at sf, whose falling-edge flops never captured (one `signoff sim startup/startup.toml` run each) | all five | startup_calibration | not met |

The pattern bench runs the reduced array: the far row and column as transistor cells and the
others as the extracted cell load. It runs the controller's RTL in co-simulation. Calibration runs
on the 250 kHz start-up clock, so the code that it finds with 2 us of precharge between reads must
also read at 5 MHz, where the user reads run, with the address 16 ns and we and din 40 ns ahead of
clk at the sources. Its scoreboard counts the
controller's verifying read, which reads the checkerboard at the calibrated code, and the split is
measured there too. The user port then reads the checkerboard with the address changing ahead of
every edge, writes the inverse and reads each word back in the next cycle, writes mixed words to
the far row with next-cycle reads, and makes a second far-row read that flips every dout bit for
the access. The full-array bench, whose row asks for the checkerboard and its inverse, writes the
inverse after the verifying read and then reads it with the address changing ahead of every edge.
Both run at reltol 1e-3 with device bypass (sense-step record, section 5). It calibrates to code 1 at tt, ss, ff and fs and to code 3
at sf_0C_0v80, and reads every word at every corner. The least split of
each run comes from column 15 in a row of load cells. There the 15 loads, whose read gates are tied
to a rail, hold the read wordline higher than a row of cells would, and the one transistor cell,
whose gate dips as its wordline falls, loses more of its current. In a 16-read deck at sf_0C_0v80
and code 1 that column split 32 to 38 mV in rows of loads and 69 mV in the far row (design failure
note on the load read gates).

The read_path bench reads the far row after its neighbour at every delay code at 5 MHz, with dout
taken at clk falling, where the controller registers it in calibration. At ss_0C_0v80 a read at
code 1 takes 9.7 ns from the address pin to the latch output, then 4.9 ns clk to rde, 3.6 ns rde to
RWL, 21.4 ns RWL to SAE, 4.6 ns to the sense amp's decision and 7.3 ns to the last dout (run
rp_v7_ss; the read access note gives the table). Code 7 decides 79.3 ns after clk there, inside the
100 ns clk high time.

The sense_offset rows come from `--samples 30` at each corner. The StrongARM sees two 25 fF
bitlines held near VDD through 200 kohm, and sense enable comes from the delay chain's own driver at
code 0 with the load of the other 15 columns. A search on the difference finds the input that flips
each sample. The write_path rows come from `--samples 0` and `--samples 10` runs; the write
wordline ends at clk falling, so the clk high time has a least value. The setup and hold benches
print each time as the pins see it, because the clk pin crosses vdd/2 up to 3 ns after an address
pin under the same source edge.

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
example sense_ua). Both start the controller with the bypass on the 250 kHz start-up clock. The
supply bench then reads a word in every 5 MHz cycle at delay code 2, and every read flips all 16 dout bits, because 0x5555 and 0xAAAA alternate. The table
gives each group's current in the last whole sign-off run (27ceb52), beside the
standard-device macro of the run before it (clean clone of 9361905), against the supply budget of
7.3 uA (1.45 pC a cycle).

| Group | Blocks | Supply at tt (uA) | Standard devices (uA) | Budget (uA) | Standby at ff 70 C (uA) |
|-------|--------|-------------------|-----------------------|-------------|-------------------------|
| sense | sense amps, output latches and dout drivers | 3.104 | 3.143 | 1.75 | 0.098 |
| delay | delay chain with its code units, SAE driver | 1.420 | 1.379 | 1.00 | 0.109 |
| latch | input and data latches with the port mux, latch enables | 1.131 | 1.104 | 0.75 | 0.459 |
| row | row select, read and write wordline drivers | 0.985 | 1.000 | 0.50 | 0.181 |
| read | read timing and the rde driver | 0.573 | 0.611 | 2.00 | 0.088 |
| bitline | read bitline precharge and equaliser | 0.335 | 0.300 | 0.50 | 0.000 |
| replica | replica row | 0.113 | 0.109 | 0.50 | 0.006 |
| ctrl | controller | 0.077 | 0.078 | 0.25 | 0.003 |
| write | write timing and write drivers | 0.004 | 0.004 |  | 0.131 |
| array | 256 bitcells | 0.001 | 0.002 |  | 0.006 |
| total |  | 7.742 | 7.728 | 7.25 | 1.081 |

The total meets the specification's 8 uA, but not the design budget of 7.3 uA. The sense, delay,
latch and row groups still exceed their share. In standby the row group fell from 0.334 to
0.181 uA with four write wordline pull-up fingers in place of eight, and the off lvt pull-ups of the
read and delay groups leak about 0.2 uA at ff 70 C. At fs 70 C they leak three times as much, and the standby
rows there are not met (design failure note on standby at fs 70 C).

The controller goes through the stock OpenROAD-flow-scripts flow for sky130hd by `flow/run.sh`,
which the flow bench starts in its own run folder. The flow synthesises the controller's RTL with
Yosys, places it, builds the clock tree, routes it and extracts the routed wires, repairing timing
at two corners: slow, the kit's ss_n40C_1v28 Liberty, and fast, its ff_n40C_1v95 Liberty. The kit
has no Liberty at 0.8 V, so the slow corner is its lowest-supply slow view, and these slacks do not
cover the controller on the retention rail. OpenSTA then times the routed netlist with its
extracted parasitics at each corner in a session of its own, with a 5 % derate (0.95 early, 1.05
late) on every delay. The clock period is 200 ns, the 5 MHz user clock, which also reaches the
reset synchroniser, the clock gate and cal_sel after ready; the Liberty views at 1.28 V and above
do not describe the start-up clock at 0.8 V, which the startup benches set on transistors. Every input and output is given 40 ns of the cycle outside the controller, the
setup that the flow's constraints were written for; the macro's address setup is now 16 ns and
its din setup 40 ns, and the constraints have not been revised. Clock uncertainty is 1 ns for setup and 0.1 ns for hold,
and the flow repairs hold to a margin of 0.1 ns.

The table gives the figures of a run of `flow/run.sh`, the flow bench's script, on the present RTL
with the kit's falling-edge flops left out. They come from the flow's own routed and extracted layout,
not from a simulation.

| Figure | Value | Worst path |
|--------|-------|------------|
| detailed-route violations | 0 | |
| nets with antenna violations | 0 | |
| setup slack, slow | 43.459 ns | cal_sel, launched at clk falling, to its output port |
| setup slack, fast | 57.679 ns | |
| hold slack, slow | 1.857 ns | |
| hold slack, fast | 0.101 ns | |
| cells after synthesis | 265 | |
| CPU time of the flow | 5.4 min (326.9 s) in 4.0 min of wall time on two cores, beside four simulations | |

The routed netlist is the flow's own synthesis. The transistor benches simulate the netlist that
`rtl/synth.tcl` writes. Neither it nor the flow uses the kit's falling-edge flops, since a lone
dfrtn_1 never captured at sf 0 C and 0.8 V (design failure note on the falling-edge flops): the
registers of the falling edge are dfrtp_1 on the inverted gated clock. One
sky130_fd_sc_hd__clkbuf_16 drives the gated clock (31 flops), one its inverse (27 flops) and one
the released reset (all 58), because at 0.8 V the hvt pull-up of a small gate could not swing
those nets within a clock phase (design failure note on the controller's stall at 0.8 V). The gated clock skips the edge on which the reset is released, so that no flop
takes that edge while the release is still on its way. The transistor run of the routed
controller, with the flow's own clock tree and port buffers, against the macro's dout timing at
0.8 V is still open (pending list).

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
latches only while we is high as well. clk closes both through lvt nfets at its rising edge. The
timing that the benches apply and check is given below, at 0.8 V, as the pins see it.

| Parameter | Figure | Checked by |
|-----------|--------|------------|
| ce and address setup before clk rising | 16.9 ns at ss 0 C, 18.5 ns at sf 0 C (16 ns at the sources); least 13.9 and 9.5 ns | setup, pattern |
| we and din setup before clk rising | 40 ns at the sources; at sf 0 C consecutive writes fail when we, din, ce and the address change between the setup and hold windows (a word lost, or written with the previous word's data) | pattern, write_path |
| ce and address hold after clk rising | 16 ns at the sources; ce is held as the address | hold at sf 0 C and ff 70 C, which moves the address; ce's hold is not moved by a bench |
| we and din hold after clk rising | 28 ns at the sources; we is held as din | hold at sf 0 C and ff 70 C, which moves din; we's hold is not moved by a bench |
| clk high time | 100 ns: the read ends and the write wordline falls at clk falling | pattern, read_path, write_path |
| start-up clock | period at least 4 us (250 kHz), 50 % duty, from before the rst_n release until ready rises | startup_bypass, startup_calibration; pattern, full_array, supply and standby start the controller on it |
| read access, address at the pin to the last dout bit | 58.8 ns at ss 0 C, stated for one sky130_fd_sc_hd__buf_2 input on each dout pin beside the controller's own input; the pattern run carries the buf_2 input only, and a heavier load on dout lengthens the access | pattern |
| clk frequency after ready | 5 MHz; code 7 decides 79.3 ns after clk rising at ss 0 C | read_path, pattern |

we and din reach the data latches through pfet_01v8 pull-ups, which keep the standby current down,
so they need a longer setup than the address. A read ends at clk falling, so the clk high time must
cover the read at the code in use. Calibration runs 111 start-up clock cycles after the reset
release (about 450 us) and overwrites the array, and the bypass raises ready on the fourth. The
controller's kit cells have pfet_01v8_hvt pull-ups, which are below threshold at 0.8 V in the cold
slow corners, so it is clocked slowly until ready and sleeps after it, while the core takes the
5 MHz user clock. A warm start that must keep the contents releases rst_n with cal_bypass high
and the saved code on code_in. clk must be parked low in standby.

## 5. Set-up and tests

Two commands set everything up and run it on a fresh machine of this project's kind, with the
kit under `$PDK_ROOT`:

    make        # build everything, then read the far row at every code at tt (about 5 minutes)
    make test   # pytest, then signoff run on every configuration in signoff/ (this is CI; CPU record, section 6)

`bash .ci/run` installs the packages that the tests use and then runs `make test`.

The sign-off command `signoff` is a tool that this project needs; it is installed on the
project's machines and is not part of this repository. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

The Makefile stops with a message when `PDK_ROOT` is not set. Other targets: `make sim
BENCH=cell_margins CORNER=ss_0C_0v80 SAMPLES=0` runs one bench at one corner (a pattern run takes
about 40 to 48 minutes on the present machine), `make layout` draws the bitcell, the dummy and the
two tiles, `make loads`
checks the cell load against the extracted tiles, `make sense-step SENSE_CODE=N` compares the
sense decisions of 16 reads at the pattern's solver setting with a 1 ns step limit at sf 0 C
(about 10 minutes), `make flow` runs the controller through the OpenROAD flow in `build/flow` and
prints its figures, and `make generate` rewrites the generated netlists and stimulus from their
scripts.

The read model (`model/read_model.py`) gives the bitline split against the delay code from
block runs; its bench `model/bench.py` runs in CI at tt_27C_0v80 and holds the model's split at
code 1 to the read path's (model note).

`make characterise` runs the benches of the own block rows that CI leaves out (read path, write
path, sense amp, setup, hold and standby with the pins high) at their rows' corners and samples
with `characterise/characterise.toml`, which takes the sign-off configuration whole and adds those
rows; `make sim` runs its benches with the same configuration.

`make startup` runs the bypass start of the macro top with its kit-cell controller at every corner
(`make startup-bypass`), and then the calibration start (`startup/startup.toml`) once at each of
the five corners, outside CI, two runs at a time, since one run takes 85 to 113 CPU minutes. The
calibration start has not yet been run to the end on the present controller netlist (pending
list).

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
