* sram8t_tile, extracted by Magic (a small hand-written case)
.subckt sram8t_tile wwl0 wwl1 rwl0 rwl1 wbl1 wblb1 rbl1 rblb1 vdd vss
X0 wbl1 wwl1 xcell_2_2_q vss sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.25
Cw0 wwl1 vss 6f
Cw1 wwl1 rwl1 0.6f
Cw2 wwl1 wbl1 0.2f
Cw3 wwl1 edge_wbl 0.2f
Cw4 rwl1 vss 3f
Cw5 wbl1 vss 1.2e-15
Cw6 wbl1 wblb1 0.3f
Cw7 wblb1 vss 1.8f
Cw8 rbl1 vss 2.4f
Cw9 rblb1 vdd 2.4f
Cw10 rbl1 rblb1 0.03f
Rfloat0 edge_wbl 0 1e15
.ends sram8t_tile
