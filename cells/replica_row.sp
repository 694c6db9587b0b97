* ------------------------------------------------------------------
* replica_row.sp        replica read wordline for the delay chain
* ------------------------------------------------------------------
.subckt replica_row rde rrwl vdd vss

* dummy row select
* A row select of the row driver's sizes with both inputs high, so the
* replica pull-down sees the gate drive of a selected row.
XMP1  rsel_b vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP2  rsel_b vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN1  rsel_b vdd    rsmid  vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2  rsmid  vdd    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3  rsel   rsel_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4  rsel   rsel_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3  rsel   rsel_b vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* pull-down, cut and footer, scaled to seven read currents of a row's sixteen
XMN6   rrwl   rsel   rfoot  vss  sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33 $ 7/16 of the row pull-down
XMN7   rfoot  vdd    rmid   vss  sky130_fd_pr__nfet_01v8_lvt w=7.00 l=0.15 ad=2.030 as=2.030 pd=14.58 ps=14.58 $ 7/16 of the cut, held on so x falls through
XMN8   rmid   rde    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=7.00 l=0.15 ad=2.030 as=2.030 pd=14.58 ps=14.58 $ 7/16 of the footer

* one of each pull-up of the row driver, off in a read
XMP6   rrwl   rsel   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8   rrwl   rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores rrwl after the read

* wire, 7/16 of a row
Cwire  rrwl   vss    7.7f

* read devices of the stored zeros, off
* The conducting half of each cell is the delay chain's read-device copies.
XMO1   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO2   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO3   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO4   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO5   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO6   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO7   vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
.ends replica_row
