* ------------------------------------------------------------------
* delay_chain.sp        timing node, code load and sense enable
* ------------------------------------------------------------------
.subckt delay_chain rrwl rde c0 c1 c2 x sae vdd vss

* code complements
XMP1  c0_b   c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1  c0_b   c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2  c1_b   c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2  c1_b   c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3  c2_b   c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3  c2_b   c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timing node precharge
* Eight fingers restore x from code 7 within 100 ns at sf 0 C.
XMP4  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP6  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP10 x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11 x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* read-device copies
* x falls through 32 copies of the cell's read device on the replica
* wordline, so it tracks the read bitlines at every corner and sample.
XMR1  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR2  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR3  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR4  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR5  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR6  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR7  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR8  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR9  x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR10 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR11 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR12 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR13 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR14 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR15 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR16 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR17 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR18 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR19 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR20 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR21 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR22 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR23 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR24 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR25 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR26 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR27 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR28 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR29 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR30 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR31 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR32 x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58

* code load
* Bottom-plate switching keeps every switch an nfet at ground. A bit that
* is off leaves its plate floating, clamped to x once x has passed the
* window that sets the split, so the plate never falls below ground.
XMA0  s0     c0     vss    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ plate to ground
XMB0  s0     c0_b   x      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate clamp
XMC1  s0     x      s0     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ unit, 20 to 25 mV of split
XMA1  s1     c1     vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ plate to ground
XMB1  s1     c1_b   x      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate clamp
XMC2  s1     x      s1     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMC3  s1     x      s1     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMA2  s2     c2     vss    vss  sky130_fd_pr__nfet_01v8 w=8.00 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ plate to ground
XMB2  s2     c2_b   x      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate clamp
XMC4  s2     x      s2     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMC5  s2     x      s2     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMC6  s2     x      s2     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMC7  s2     x      s2     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=2.00 ad=1.160 as=1.160 pd=8.58 ps=8.58

* sense enable
* x drives the wide pfet itself, so sae is one pfet edge after x.
XMS1  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ 190 fF of sae
XMS2  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS3  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS4  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS5  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS6  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS7  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS8  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS9  sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS10 sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS11 sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMS12 sae    x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN20 sae    x      vss    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
.ends delay_chain
