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
XMP9  wwl_b  sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP10 wwl_b  wle    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN7  wwl_b  sel    mw     vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ falling wwl_b starts the wwl rise
XMN8  mw     wle    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ as XMN7
XMP11 wwl    wwl_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8.00  l=0.15 ad=2.320  as=2.320  pd=16.58 ps=16.58 $ 80 fF of wwl (16 cells of 4.5 fF, 8 fF wire) to vdd inside the write pulse
XMN9  wwl    wwl_b  vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ ends the write before the drivers release
.ends row_driver
