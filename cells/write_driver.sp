* ------------------------------------------------------------------
* write_driver.sp       write bitline driver of one column
* ------------------------------------------------------------------
.subckt write_driver d wde wbl wblb vdd vss

* data complement
XMP1  d_b   d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1  d_b   d     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bitline pull-downs
* Only one side conducts, so both share one wde foot, which halves the
* nfet gate that wde must lift.
XMN2  wbl   d_b   foot  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ 37 fF to 10 % in 5 ns at ss 0 C
XMN3  wblb  d     foot  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ as XMN2
XMN4  foot  wde   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ as XMN2

* bitline pull-ups
XMP2  wbl   wde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores wbl after wwl has fallen
XMP3  wbl   d_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds wbl high against the cell in a write
XMP4  wblb  wde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as XMP2
XMP5  wblb  d     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as XMP3
.ends write_driver
