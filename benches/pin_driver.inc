* ----------------------------------------------------------------------------
* pin_driver.inc               bench pin driver and dout load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Pin driver
* ----------------------------------------------------------------------------
* Inverter from the bench supply. Into 30 fF at ss 0 C it rises 10 to 90 %
* in 1.9 ns and falls in 1.4 ns. The pull-up is one W 1.0 gate with m=40 in
* place of 40 separate fingers, because a bench source needs no mismatch
* draw per finger and one device a pin keeps the macro runs short.
.subckt pin_driver in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 m=40 mult=40 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ 40 fingers of W 1.0
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=4.00 l=0.15           ad=1.160 as=1.160 pd=8.58 ps=8.58 $ fall under 1.5 ns
.ends pin_driver

* ----------------------------------------------------------------------------
* dout load
* ----------------------------------------------------------------------------
* The input stage of sky130_fd_sc_hd__buf_2, devices as in the kit cell.
.subckt dout_load in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ buf_2 input pull-up
XMN out in vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ buf_2 input pull-down
.ends dout_load
