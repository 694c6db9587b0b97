* ------------------------------------------------------------------
* sram8t_dummy.sp       tied-off bitcell for the array edge
* ------------------------------------------------------------------
* The lines cross the cell on metal and touch no device. Every
* terminal sits on vss, the pull-ups in the vdd well, so no device
* can conduct and no node can hold a state.
.subckt sram8t_dummy wwl wbl wblb rwl rbl rblb vdd vss

* pull-ups, as drawn in the bitcell
XPUQ   vss  vss  vss  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.20 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ same drawing as the bitcell; off and without drain-source voltage
XPUQB  vss  vss  vss  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.20 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XPUQ

* pull-downs
XPDQ   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same drawing as the bitcell, tied off
XPDQB  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPDQ

* write access fingers
XAXQ1  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830 $ same drawing as the bitcell, tied off
XAXQ2  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQ3  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQ4  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB1 vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB2 vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB3 vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB4 vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830

* read devices
XRDQ   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ same drawing as the bitcell, tied off
XRDQB  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XRDQ

.ends sram8t_dummy
