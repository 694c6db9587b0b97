* ------------------------------------------------------------------
* dout_latch.sp         NAND SR output latch and dout driver
* ------------------------------------------------------------------
.subckt dout_latch s_b r_b dout vdd vss

* set side
XMP1  q     s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ q rise is off the dout path
XMP2  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
XMN1  q     qb    n1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2  n1    s_b   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset side
XMP3A qb    r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers, qb rise starts the dout fall
XMP3B qb    r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
XMN3  qb    q     n2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4  n2    r_b   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dout driver
* dout = !(s_b & qb), so s_b pulls dout high directly and the set path
* has one pfet edge instead of two. While s_b is high it is the inverse
* of qb. The s_b nfet is wide because the losing s_b sags to 0.68 V at
* ss 0 C until the sense amp resets. The pull-ups on the sense amp
* outputs are 1 um fingers: two of them carry as much at ss 0 C as the
* 4 um gate they replace, on half its gate charge.
XMP5A dout  s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers, dout rise into 15 fF in 10 ns at ss 0 C
XMP5B dout  s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP6  dout  qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds dout high through standby
XMN5  dout  qb    n3    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN6  n3    s_b   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* r_b load match
* Evens the gate load of the two sense amp outputs. Unequal loads gave a
* systematic offset of 10 to 20 mV.
XMP7  vdd   r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ XMP5 + XMP1 - XMP3
XMN7  vss   r_b   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ matches XMN6
.ends dout_latch
