* ------------------------------------------------------------------
* sense_amp.sp          NMOS-input StrongARM sense amplifier
* ------------------------------------------------------------------
.subckt sense_amp rbl rblb sae s_b r_b vdd vss

* tail
XMN1  tail  sae   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ larger tail trades offset for speed at ss 0 C

* input pair
* L 0.5 keeps the pair's Vt mismatch near 3.3 mV a device, where the
* kit's mismatch model adds 40 % at L 0.15. W 3 holds the gate load on
* the read bitline near 10 fF.
XMN2  xs    rbl   tail  vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.50 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ inp
XMN3  xr    rblb  tail  vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.50 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ inn

* cross-coupled latch
* At 0.8 V the latch nfets turn on only after the pair has left
* saturation, so their Vt mismatch reaches the input divided by about
* 1.5 only. L 0.3 is the compromise with regeneration speed.
XMN4  s_b   r_b   xs    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.30 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ latch nfet
XMN5  r_b   s_b   xr    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.30 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ latch nfet
XMP1  s_b   r_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores the losing output
XMP2  r_b   s_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores the losing output

* reset
* One finger a side restores an output of about 15 fF in some 50 ns at
* sf 0 C, inside the 100 ns clk low time. A second finger would add 2 um
* of gate on sae in each of the 16 columns, which switches in every read.
XMP3  s_b   sae   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4  r_b   sae   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5  xs    sae   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP6  xr    sae   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
