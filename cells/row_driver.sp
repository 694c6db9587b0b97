* ------------------------------------------------------------------
* row_driver.sp         row select, read and write wordline drivers
* ------------------------------------------------------------------
.subckt row_driver pa pb rde foot wle rwl wwl vdd vss

* row select
* Settles in the setup window, so its pfet edge is off the clk path.
XMP1  sel_b  pa     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP2  sel_b  pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN1  sel_b  pa     mid    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN2  mid    pb     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP3  sel    sel_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ two fingers, 15 fF of sel
XMP4  sel    sel_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN3  sel    sel_b  vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* read wordline
* The pull-down is small, so the shared foot that the cut leaves behind
* holds little charge against the 16 read bitlines.
XMN6  rwl    sel    foot   vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ 16 read currents with 30 mV at tt
XMP6  rwl    sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ holds an idle row against reverse read current
XMP7  rwl    sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP8  rwl    rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ restores the selected row after the read

* write wordline
XMP9   wwl_b   sel     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP10A wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers: wle falling ends the write
XMP10B wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP10C wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN7   wwl_b   wle     mw      vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ wle rises last, at the output
XMN8   mw      sel     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as XMN7
XMP11A wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ eight fingers, 88 fF of wwl
XMP11B wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11C wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11D wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11E wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11F wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11G wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11H wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN9   wwl     wwl_b   vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ write_timing's replica copies this stage
.ends row_driver
