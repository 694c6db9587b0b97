* ------------------------------------------------------------------
* write_driver.sp       write bitline driver of one column
* ------------------------------------------------------------------
.subckt write_driver d wde wbl wblb vdd vss

* data complement
XMP1  d_b   d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1  d_b   d     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wbl nand
* wde is the late input, so its nfet sits at the output.
XMP2  wbl   wde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds wbl high against the cell in a write
XMP3  wbl   d_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2  wbl   wde   n1    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ 15 fF to 10 % in 5 ns at ss 0 C
XMN3  n1    d_b   vss   vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* wblb nand
XMP4  wblb  wde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5  wblb  d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN4  wblb  wde   n2    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMN5  n2    d     vss   vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
.ends write_driver
