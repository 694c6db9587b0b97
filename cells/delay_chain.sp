* ------------------------------------------------------------------
* delay_chain.sp        replica-started sense enable delay, 8 codes
* ------------------------------------------------------------------
.subckt delay_chain rrwl rde c0 c1 c2 sae vdd vss

* code complements
XMP1  c0_b   c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN1  c0_b   c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP2  c1_b   c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN2  c1_b   c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP3  c2_b   c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN3  c2_b   c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* timing node
XMP4  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26 $ precharge while rde is low
XMN4  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42 $ read device copies, three read currents
XMN5  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN6  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42

* switched load, binary weighted
XMN7  x      c0     s0     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP5  x      c0_b   s0     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMC1  vss    s0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42 $ unit, 20 mV of bitline split at tt
XMN8  x      c1     s1     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26 $ switch scaled with its load
XMP6  x      c1_b   s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMC2  vss    s1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMC3  vss    s1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMN9  x      c2     s2     vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94
XMP7  x      c2_b   s2     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94
XMC4  vss    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMC5  vss    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMC6  vss    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMC7  vss    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.34 ad=0.122  as=0.122  pd=1.42  ps=1.42

* detector
XMP8  y      x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58
XMN10 y      x      vss    vss  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* sae driver, the rde driver at half size for half the load
XMP9  drive  y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=8.00  l=0.15 ad=2.320  as=2.320  pd=16.58 ps=16.58
XMN11 drive  y      vss    vss  sky130_fd_pr__nfet_01v8 w=6.00  l=0.15 ad=1.740  as=1.740  pd=12.58 ps=12.58
XMP10 sae    drive  vdd    vdd  sky130_fd_pr__pfet_01v8 w=32.00 l=0.15 ad=9.280  as=9.280  pd=64.58 ps=64.58 $ 170 fF of sae, same edge rate as rde
XMN12 sae    drive  vss    vss  sky130_fd_pr__nfet_01v8 w=8.00  l=0.15 ad=2.320  as=2.320  pd=16.58 ps=16.58
.ends delay_chain
