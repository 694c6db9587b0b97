* ------------------------------------------------------------------
* sram8t_cell.sp        differential read-decoupled 8T bitcell
* ------------------------------------------------------------------
.subckt sram8t_cell wwl wbl wblb rwl rbl rblb vdd vss

* latch pull-ups
XPUQ   q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.20 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ L 0.20: restores the 1.0/0.30 read gate within 65 ns at sf 0 C, still loses to the access at fs 70 C
XPUQB  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.20 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XPUQ

* latch pull-downs
XPDQ   q    qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for matching and hold at sf 0 C; narrow to keep the other node light
XPDQB  qb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPDQ

* write access, four fingers a side
* The nfet carries three times the current at L 0.25 that it does at L 0.15 at fs 70 C,
* and narrow fingers carry the most per micron, so the access is 4 x 0.55/0.25. Each
* bitline takes the outer diffusions and the storage node the two inner ones.
XAXQ1  wbl  wwl  q    vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830 $ overpowers XPUQ for a 200 mV write trip at fs 70 C
XAXQ2  wbl  wwl  q    vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQ3  wbl  wwl  q    vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQ4  wbl  wwl  q    vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB1 wblb wwl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830 $ mirror of XAXQ1
XAXQB2 wblb wwl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB3 wblb wwl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830
XAXQB4 wblb wwl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1183 as=0.0770 pd=1.255 ps=0.830

* read ports
XRDQ   rblb q    rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ 1.0/0.30: 14 % current sigma at tt, 17 % at ss 0 C, against 74 % and 105 % at 0.42/0.15
XRDQB  rbl  qb   rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XRDQ

.ends sram8t_cell
