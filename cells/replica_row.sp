* ------------------------------------------------------------------
* replica_row.sp        replica read wordline with 16 read currents
* ------------------------------------------------------------------
.subckt replica_row rde rrwl vdd vss

* footer and pull-down, always selected
XMN1  rfoot  rde    vss    vss  sky130_fd_pr__nfet_01v8 w=64.00 l=0.15 ad=18.560 as=18.560 pd=128.58 ps=128.58 $ copy of rwl_footer
XMN2  rrwl   vdd    rfoot  vss  sky130_fd_pr__nfet_01v8 w=32.00 l=0.15 ad=9.280  as=9.280  pd=64.58 ps=64.58 $ copy of the row pull-down

* pull-ups as in row_driver
XMP1  rrwl   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ idle-row hold, off here
XMP2  rrwl   rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58

* wire, 16 cell pitches at 0.5 fF
Cwire  rrwl   vss    8f

* read devices, one conducting and one off per cell
XMR1  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR2  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR3  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR4  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR5  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR6  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR7  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR8  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR9  vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR10 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR11 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR12 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR13 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR14 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR15 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMR16 vdd    vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

XMO1  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO2  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO3  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO4  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO5  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO6  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO7  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO8  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO9  vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO10 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO11 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO12 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO13 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO14 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO15 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMO16 vdd    vss    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
.ends replica_row
