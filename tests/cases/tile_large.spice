* sram8t_tile8, extracted by Magic (a small hand-written case: 6 rows, 8 columns)
.subckt sram8t_tile8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 vdd vss
Rfloat0 net_0_53_0_m2 0 1e15
X0 wbl1 wwl1 xcell_2_2_q vss sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.25
* row lines
Cw0 wwl1 vss 8.7f
Cw1 wwl1 rwl1 0.9f
Cw2 wwl1 rwl0 0.5f
Cw3 wwl1 net_0_53_0_m2 0.15f
Cw4 rwl1 vss 4.4f
* crossings of the inner row lines
Cx0 wwl1 wbl0 0.18f
Cx1 wwl1 wbl1 0.2f
Cx2 wwl1 wbl2 0.2f
Cx3 wwl1 wbl3 0.2f
Cx4 wwl1 wbl4 0.2f
Cx5 wwl1 wbl5 0.2f
Cx6 wwl1 wbl6 0.2f
Cx7 wwl1 wbl7 0.18f
Cx8 wwl1 wblb0 0.2f
Cx9 wwl1 wblb1 0.2f
Cx10 wwl1 wblb2 0.2f
Cx11 wwl1 wblb3 0.2f
Cx12 wwl1 wblb4 0.2f
Cx13 wwl1 wblb5 0.2f
Cx14 wwl1 wblb6 0.2f
Cx15 wwl1 wblb7 0.2f
Cx16 rwl1 rbl0 0.08f
Cx17 rwl1 rbl1 0.08f
Cx18 rwl1 rbl2 0.08f
Cx19 rwl1 rbl3 0.08f
Cx20 rwl1 rbl4 0.08f
Cx21 rwl1 rbl5 0.08f
Cx22 rwl1 rbl6 0.08f
Cx23 rwl1 rbl7 0.08f
* crossings of the inner column lines with the other rows
Cx24 wwl0 wbl1 0.2f
Cx25 wwl2 wbl1 0.2f
Cx26 wwl3 wbl1 0.2f
Cx27 wwl4 wbl1 0.2f
Cx28 wwl5 wbl1 0.2f
Cx29 wwl0 wblb1 0.2f
Cx30 wwl2 wblb1 0.2f
Cx31 wwl3 wblb1 0.2f
Cx32 wwl4 wblb1 0.2f
Cx33 wwl5 wblb1 0.2f
Cx34 rwl0 rbl1 0.08f
Cx35 rwl2 rbl1 0.08f
Cx36 rwl3 rbl1 0.08f
Cx37 rwl4 rbl1 0.08f
Cx38 rwl5 rbl1 0.08f
* column lines
Cw5 wbl1 vss 5.1e-15
Cw6 wbl1 wblb1 0.3f
Cw7 wbl1 rbl0 0.14f
Cw8 wblb1 vss 5.7f
Cw9 rbl1 vss 6.8f
Cw10 rbl1 rblb1 0.03f
Cw11 rblb1 vdd 7.2f
.ends sram8t_tile8
