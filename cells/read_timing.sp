* ------------------------------------------------------------------
* read_timing.sp        read enable from clk to sense-amp completion
* ------------------------------------------------------------------
.subckt read_timing clk ce we done_s done_r rde vdd vss

* read command
* ce and we are latched before clk rises, so these edges are static.
XMP1  we_b   we     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN1  we_b   we     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP2  rd_b   ce     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMP3  rd_b   we_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN2  rd_b   ce     r1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN3  r1     we_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMP4  rd     rd_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN4  rd     rd_b   vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* completion of the far column
* Either sense-amp output falling means that column has decided. The
* pfet edge lies after the decision and off the split.
XMP5  comp   done_s vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP6  comp   done_r vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN5  comp   done_s c1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN6  c1     done_r vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26

* done, precharged while clk is low
* The low keeper is gated by clk, so the weak precharge pfet never fights
* an nfet at sf 0 C. The long high keeper only holds against leakage.
XMP7  ndone  clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN7  ndone  comp   k2     vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58
XMN7C k2     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=2.00  l=0.15 ad=0.580  as=0.580  pd=4.58  ps=4.58 $ a sense amp still resetting never holds ndone low while clk is low
XMP8  nd_b   ndone  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN8  nd_b   ndone  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP9  ndone  nd_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=1.00 ad=0.122  as=0.122  pd=1.42  ps=1.42 $ leakage keeper
XMN9  ndone  nd_b   k1     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN10 k1     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* rde_b = nand(clk, ndone, rd)
* clk is the late input at the start and ndone at the end, so they sit
* nearest the output.
XMP10A rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ three fingers end the read at clk falling
XMP10B rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP10C rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP11 rde_b  rd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP12 rde_b  ndone  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ ends the read once the sense amps have decided
XMP13 rde_b  ndone  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN11 rde_b  clk    n1     vss  sky130_fd_pr__nfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ 35 fF of rde_b in 1 ns at ss 0 C
XMN12 n1     ndone  n2     vss  sky130_fd_pr__nfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN13 n2     rd     vss    vss  sky130_fd_pr__nfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58

* rde driver
* 16 fingers raise 200 fF of rde (footers, precharge, x precharge, row
* restores) in about 4 ns at ss 0 C.
XMP20 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP21 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP22 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP23 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP24 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP25 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP26 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP27 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP28 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP29 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP30 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP31 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP32 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP33 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP34 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP35 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN20 rde    rde_b  vss    vss  sky130_fd_pr__nfet_01v8 w=6.00  l=0.15 ad=1.740  as=1.740  pd=12.58 ps=12.58
.ends read_timing
