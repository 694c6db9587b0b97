* ------------------------------------------------------------------
* pulse_gen.sp          write pulse and latch enable
* ------------------------------------------------------------------
.subckt pulse_gen clk ce we rde wde wle le le_b vdd vss

* command decode
XMP1  ce_b   ce     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN1  ce_b   ce     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP2  we_b   we     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN2  we_b   we     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP3  rd1    ce_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP4  rd     we     rd1    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN3  rd     ce_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN4  rd     we     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP5  wr1    ce_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP6  wr     we_b   wr1    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN5  wr     ce_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN6  wr     we_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* clock edge window
XMP7  k1     clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN7  k1     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP8  k2     k1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.30 ad=0.122  as=0.122  pd=1.42  ps=1.42 $ slow rise sets the window, tracks the latch set
XMN8  k2     k1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP9  k3     k2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN9  k3     k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.30 ad=0.122  as=0.122  pd=1.42  ps=1.42

* write set, active low
XMP13 wset_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP14 wset_b k3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP15 wset_b wr     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN13 wset_b clk    w1     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN14 w1     k3     w2     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN15 w2     wr     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* write latch, reset at the end of the timer
XMP24 wq     wset_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP25 wq     wq_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN24 wq     wset_b w3     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN25 w3     wq_b   vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP26 wq_b   wreset vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP27 wq_b   wq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN26 wq_b   wreset w4     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN27 w4     wq     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* wde driver
XMP28 wq1    wq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN28 wq1    wq     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP29 wde    wq1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16.00 l=0.15 ad=4.640  as=4.640  pd=32.58 ps=32.58 $ 16 write drivers and wire, 210 fF
XMN29 wde    wq1    vss    vss  sky130_fd_pr__nfet_01v8 w=8.00  l=0.15 ad=2.320  as=2.320  pd=16.58 ps=16.58

* write timer
XMP30 timer  wde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26 $ precharge between writes
XMN30 timer  wde    t1     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN31 t1     vdd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=3.00 ad=0.122  as=0.122  pd=1.42  ps=1.42 $ long channel sets the wle width, wwl at vdd for 10 ns at tt
XMC1  vss    timer  vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=2.00 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ timer load

* wle, inside wde
XMP31 wle_b  wde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP32 wle_b  timer  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN32 wle_b  wde    t2     vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ drives the wider wle stage
XMN33 t2     timer  vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP33 wle    wle_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=10.00 l=0.15 ad=2.900  as=2.900  pd=20.58 ps=20.58 $ 16 row inputs and wire, 60 fF
XMN34 wle    wle_b  vss    vss  sky130_fd_pr__nfet_01v8 w=3.00  l=0.15 ad=0.870  as=0.870  pd=6.58  ps=6.58

* write end, after wle has fallen
XMP34 wd1    timer  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP35 wdone  wle    wd1    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN35 wdone  timer  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN36 wdone  wle    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP36 wreset wdone  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN37 wreset wdone  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* latch enable
XMP37 le1    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP38 le2    rde    le1    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP39 le0    wde    le2    vdd  sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN38 le0    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN39 le0    rde    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN40 le0    wde    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP40 le_b   le0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ 22 latches
XMN41 le_b   le0    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMP41 le     le_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN42 le     le_b   vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
.ends pulse_gen
