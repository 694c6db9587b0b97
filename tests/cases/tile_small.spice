* sram8t_tile, extracted by Magic (a small hand-written case: 4 rows, 4 columns)
.subckt sram8t_tile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 vdd vss
Rfloat0 net_0_53_0_m2 0 1e15
X0 wbl1 wwl1 xcell_2_2_q vss sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.25
* row lines
Cw0 wwl1 vss 4.7f
Cw1 wwl1 rwl1 0.5f
Cw2 wwl1 rwl0 0.3f
Cw3 wwl1 net_0_53_0_m2 0.15f
Cw4 rwl1 vss 2.4f
* crossings of the inner row lines
Cx0 wwl1 wbl0 0.18f
Cx1 wwl1 wbl1 0.2f
Cx2 wwl1 wbl2 0.2f
Cx3 wwl1 wbl3 0.18f
Cx4 wwl1 wblb0 0.2f
Cx5 wwl1 wblb1 0.2f
Cx6 wwl1 wblb2 0.2f
Cx7 wwl1 wblb3 0.2f
Cx8 rwl1 rbl0 0.08f
Cx9 rwl1 rbl1 0.08f
Cx10 rwl1 rbl2 0.08f
Cx11 rwl1 rbl3 0.08f
* crossings of the inner column lines with the other rows
Cx12 wwl0 wbl1 0.2f
Cx13 wwl2 wbl1 0.2f
Cx14 wwl3 wbl1 0.2f
Cx15 wwl0 wblb1 0.2f
Cx16 wwl2 wblb1 0.2f
Cx17 wwl3 wblb1 0.2f
Cx18 rwl0 rbl1 0.08f
Cx19 rwl2 rbl1 0.08f
Cx20 rwl3 rbl1 0.08f
* column lines
Cw5 wbl1 vss 3.5e-15
Cw6 wbl1 wblb1 0.2f
Cw7 wbl1 rbl0 0.1f
Cw8 wblb1 vss 3.9f
Cw9 rbl1 vss 4.6f
Cw10 rbl1 rblb1 0.02f
Cw11 rblb1 vdd 4.8f
.ends sram8t_tile
