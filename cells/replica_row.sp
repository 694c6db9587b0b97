* ------------------------------------------------------------------
* replica_row.sp        replica read wordline for the delay chain
* ------------------------------------------------------------------
.subckt replica_row rde rrwl vdd vss

* dummy row select
* A row select of the row driver's sizes with both inputs high, so the
* replica pull-down sees the gate drive of a selected row.
XMP1  rsel_b vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP2  rsel_b vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN1  rsel_b vdd    rsmid  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2  rsmid  vdd    vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3  rsel   rsel_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4  rsel   rsel_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3  rsel   rsel_b vss    vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* pull-down, cut and footer, scaled to 32 read currents
XMN6  rrwl   rsel   rfoot  vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ row pull-down x 2
XMN7  rfoot  vdd    rmid   vss  sky130_fd_pr__nfet_01v8 w=16.00 l=0.15 ad=4.640 as=4.640 pd=32.58 ps=32.58 $ cut x 2, held on so x falls through
XMN8  rmid   rde    vss    vss  sky130_fd_pr__nfet_01v8 w=32.00 l=0.15 ad=9.280 as=9.280 pd=64.58 ps=64.58 $ footer x 2

* pull-ups as in the row driver
XMP6  rrwl   rsel   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7  rrwl   rsel   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8  rrwl   rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wire, two rows' length
Cwire  rrwl   vss    16f

* read devices of the stored zeros, off
* The conducting half of each cell is the delay chain's read-device copies.
XMO1  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO2  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO3  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO4  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO5  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO6  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO7  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO8  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO9  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO10 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO11 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO12 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO13 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO14 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO15 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO16 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO17 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO18 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO19 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO20 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO21 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO22 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO23 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO24 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO25 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO26 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO27 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO28 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO29 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO30 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO31 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMO32 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
.ends replica_row
