* ------------------------------------------------------------------
* delay_chain.sp        timing node, code load and sense enable
* ------------------------------------------------------------------
.subckt delay_chain rrwl rde c0 c1 c2 x sae vdd vss

* timing node precharge
* Four lvt fingers of L 0.5 restore x from code 7 within the 100 ns clk
* low time at sf 0 C, where eight plain fingers left it near 0.6 V. Off in
* a read, they leak about 0.2 uA into x at fs 70 C, under 1 % of the
* copies' discharge current.
XMP1A  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1B  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1C  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1D  x      rde    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58

* read-device copies
* x falls through seven copies of the cell's read device into the replica
* wordline, so it tracks the read bitlines at every corner and sample.
* Seven copies on 60 fF units give steps of 0.7 of those of ten copies on
* 120 fF units, on half the charge. The cut gate and the sense enable input
* do not scale with the copies, and five copies put code 2 past the clk
* high time at ss 0 C.
XMR1   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as the cell's read device
XMR2   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR3   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR4   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR5   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR6   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMR7   x      vdd    rrwl   vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 ad=0.290 as=0.290 pd=2.58 ps=2.58

* code 0 load
* A fixed MIM unit of about 19 fF lifts the code 0 split above 24 mV at
* ss 0 C, where the cut gate and the copies alone give 22 mV.
XC00   x      vss    sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00

* code load
* Linear MIM units of 60 fF, about 25 mV of split each. A bit that is off
* leaves its bottom plate on a pfet to x, so the unit carries no charge
* until x has fallen past the cut, and an nfet grounds the plate of a bit
* that is on.
XMA0  s0     c0     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate to ground
XMB0  s0     c0     x      vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ plate to x while the bit is off
XC0A   x      s0     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XMA1  s1     c1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ plate to ground
XMB1  s1     c1     x      vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ plate to x while the bit is off
XC1A   x      s1     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XC1B   x      s1     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XMA2  s2     c2     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ plate to ground
XMB2  s2     c2     x      vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ plate to x while the bit is off
XC2A   x      s2     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XC2B   x      s2     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XC2C   x      s2     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XC2D   x      s2     sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33

* sense enable
* The first stage is one lvt pull-up against a long standard nfet, which
* puts its trip close below the cut, so SAE follows the end of the
* discharge at every corner. sae is held low while rde is low, so a code
* change that dips x never fires the sense amps, and the sense amps reset
* as soon as the read ends.
XMP2   n1     x      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt lifts the trip toward the cut
XMN2   n1     x      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3A  sae_b  n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ four fingers
XMP3B  sae_b  n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3C  sae_b  n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3D  sae_b  n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4A  sae_b  rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers end sae when the read ends
XMP4B  sae_b  rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3   sae_b  n1     m1     vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ n1 rises last, at the output
XMN4   m1     rde    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMSA   sae    sae_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ 190 fF of sae
XMSB   sae    sae_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSC   sae    sae_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSD   sae    sae_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.50 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN5   sae    sae_b  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
.ends delay_chain
