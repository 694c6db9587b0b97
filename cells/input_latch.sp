* ------------------------------------------------------------------
* input_latch.sp        port mux and transparent input latch
* ------------------------------------------------------------------
.subckt input_latch user cal sel le le_b q q_b vdd vss

* select complement
XMP1  sel_b sel   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sel is static in use
XMN1  sel_b sel   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* port mux
* The pfets carry every rising edge above about 0.2 V at ss 0 C, so
* they are three times the nfets.
XMN2  user  sel_b mux   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP2  user  sel   mux   vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XMN3  cal   sel   mux   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3  cal   sel_b mux   vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* latch gate
XMN4  mux   le    x     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4  mux   le_b  x     vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* outputs
XMP5  q_b   x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ 10 fF load
XMN5  q_b   x     vss   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP6  q     q_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ 10 fF load
XMN6  q     q_b   vss   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* keeper
XMN7  q     le_b  x     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ closed while le is low
XMP7  q     le    x     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends input_latch
