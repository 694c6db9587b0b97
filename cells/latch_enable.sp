* ------------------------------------------------------------------
* latch_enable.sp       input latch enable from clk, rde and wde
* ------------------------------------------------------------------
.subckt latch_enable clk rde wde le le_b vdd vss

* input complements
XMP1A  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ four fingers, 30 fF
XMP1B  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1C  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1D  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN1   clk_b   clk     vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ closes the latches
XMP2A  rde_b   rde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers, 8 fF
XMP2B  rde_b   rde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2   rde_b   rde     vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3A  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers, 12 fF
XMP3B  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3C  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3   wde_b   wde     vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* le_b, low only while clk, rde and wde are all low
* The clk_b fingers raise le_b at clk rising. rde_b and wde_b only hold
* it once clk has fallen, because rde and wde rise after clk.
XMP4A  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ fourteen fingers, 22 latch pfet gates and wire, 150 fF
XMP4B  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4C  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4D  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4E  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4F  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4G  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4H  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4I  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4J  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4K  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4L  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4M  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4N  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5   le_b    rde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds only
XMP6   le_b    wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds only
XMN4   le_b    wde_b   n1      vss  sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ stack of three, 150 fF in 5 ns at ss 0 C
XMN5   n1      rde_b   n2      vss  sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XMN6   n2      clk_b   vss     vss  sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ clk_b rises first, at the foot

* le
XMP7A  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ twelve fingers, 22 latch nfet gates and wire, 60 fF
XMP7B  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7C  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7D  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7E  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7F  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7G  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7H  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7I  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7J  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7K  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7L  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN7   le      le_b    vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends latch_enable
