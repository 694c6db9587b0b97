* ------------------------------------------------------------------
* rbl_precharge.sp      read bitline precharge and equaliser
* ------------------------------------------------------------------
.subckt rbl_precharge rbl rblb rde vdd vss

* precharge
* The split stays under 150 mV, so one finger a side restores it in
* 20 ns at ss 0 C.
XMP1  rbl   rde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP2  rblb  rde   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* equaliser
XMP3  rbl   rde   rblb  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends rbl_precharge
