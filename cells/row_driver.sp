* ------------------------------------------------------------------
* row_driver.sp         row select, read and write wordline drivers
* ------------------------------------------------------------------
.subckt row_driver pa pb rde foot wle rwl wwl vdd vss

* row select
XMP1  sel_b  pa     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP2  sel_b  pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN1  sel_b  pa     mid    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN2  mid    pb     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP3  sel    sel_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=5.00  l=0.15 ad=1.450  as=1.450  pd=10.58 ps=10.58 $ 60 fF of sel in the setup window; leaks 7 nA per idle row at ff 70 C
XMN3  sel    sel_b  vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58

* read wordline
XMN4  rwl    sel    foot   vss  sky130_fd_pr__nfet_01v8 w=32.00 l=0.15 ad=9.280  as=9.280  pd=64.58 ps=64.58 $ with the footer, 20 mV under 16 read currents at tt
XMP4  rwl    sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ holds an idle row against reverse read current
XMP5  rwl    rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ restore after the read

* write wordline
XMP6   wwl_b   sel     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7A  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers: wle falling ends the write
XMP7B  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7C  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN5   wwl_b   wle     mw      vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ wle rises last, at the output
XMN6   mw      sel     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as XMN5
XMP8A  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ eight fingers, 88 fF of wwl
XMP8B  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8C  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8D  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8E  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8F  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8G  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8H  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN7   wwl     wwl_b   vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ write_timing's replica copies this stage
.ends row_driver
