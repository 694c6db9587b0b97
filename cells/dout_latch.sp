* ------------------------------------------------------------------
* dout_latch.sp         NAND SR output latch and dout driver
* ------------------------------------------------------------------
.subckt dout_latch s_b r_b dout vdd vss

* set side
XMP1  q     s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ q rise is off the dout path
XMP2  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
XMN1  q     qb    n1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2  n1    s_b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset side
XMP3  qb    r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ qb rise starts the dout fall
XMP4  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
XMN3  qb    q     n2    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4  n2    r_b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dout driver
* dout = !(s_b & qb), so s_b pulls dout high directly and the set path
* has one pfet edge instead of two. While s_b is high it is the inverse
* of qb. The s_b nfet is wide because the losing s_b sags to 0.68 V at
* ss 0 C until the sense amp resets.
XMP5  dout  s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ dout rise into 15 fF in 10 ns at ss 0 C
XMP6  dout  qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds dout high through standby
XMN5  dout  qb    n3    vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN6  n3    s_b   vss   vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* r_b load match
* Evens the gate load of the two sense amp outputs. Unequal loads gave a
* systematic offset of 10 to 20 mV.
XMP7  vdd   r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.534 as=0.534 pd=4.26 ps=4.26 $ XMP5 + XMP1 - XMP3
XMN7  vss   r_b   vss   vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ matches XMN6
.ends dout_latch
