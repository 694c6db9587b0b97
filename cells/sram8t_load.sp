* ------------------------------------------------------------------
* sram8t_load.sp        line loads of one 8T bitcell
* ------------------------------------------------------------------
.subckt sram8t_load wwl wbl wblb rwl rbl rblb d db vdd vss

* read ports, as in the cell
XRDD   rblb d    rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ d tied high draws the read current of a stored 1
XRDDB  rbl  db   rwl  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XRDD

* access devices as capacitance
* Charge of the cell's eight access fingers at tt, 0 to vdd: 4.5 fF of
* gate on wwl and 1.59 fF of drain junction on each write bitline. They
* conduct in no load, so the write drivers see no path to a rail.
CWWL   wwl  vss  4.5f
CWBL   wbl  vss  1.59f
CWBLB  wblb vss  1.59f

.ends sram8t_load
