* ------------------------------------------------------------------
* rbl_precharge.sp      read bitline precharge and equaliser
* ------------------------------------------------------------------
.subckt rbl_precharge rbl rblb rde vdd vss

* precharge
XMP1  rbl   rde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ full 25 fF restore to 95 % in 16 ns at ss 0 C
XMP2  rblb  rde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ matches XMP1

* equaliser
XMP3  rbl   rde   rblb  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ closes the last tens of mV between the lines
.ends rbl_precharge
