* ------------------------------------------------------------------
* predecoder.sp         2 to 4 address predecoder
* ------------------------------------------------------------------
.subckt predecoder a0 a0_b a1 a1_b p0 p1 p2 p3 vdd vss

* p0 = !a1 & !a0
XMP1  n0     a0_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP2  n0     a1_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN1  n0     a0_b   m0     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN2  m0     a1_b   vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP3  p0     n0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ 4 row inputs and 20 um of wire, 3 ns at ss 0 C
XMN3  p0     n0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* p1 = !a1 & a0
XMP4  n1     a0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP5  n1     a1_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN4  n1     a0     m1     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN5  m1     a1_b   vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP6  p1     n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN6  p1     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* p2 = a1 & !a0
XMP7  n2     a0_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP8  n2     a1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN7  n2     a0_b   m2     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN8  m2     a1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP9  p2     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN9  p2     n2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* p3 = a1 & a0
XMP10 n3     a0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP11 n3     a1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN10 n3     a0     m3     vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN11 m3     a1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP12 p3     n3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN12 p3     n3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
.ends predecoder
