* ------------------------------------------------------------------
* latch_enable.sp       input latch enables from clk, rde, wde and we
* ------------------------------------------------------------------
.subckt latch_enable clk rde wde we cal_sel le le_b dle vdd vss

* input complements
XMP1A  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ four fingers, 30 fF
XMP1B  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1C  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP1D  clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN1   clk_b   clk     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ closes the latches
XMP2A  rde_b   rde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers, 8 fF
XMP2B  rde_b   rde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2   rde_b   rde     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3A  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers, 12 fF
XMP3B  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP3C  wde_b   wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3   wde_b   wde     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* le_b, low only while clk, rde and wde are all low
* The clk_b fingers raise le_b at clk rising. rde_b and wde_b only hold
* it once clk has fallen, because rde and wde rise after clk.
XMP4A  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ eight fingers, the le driver and wire, 30 fF
XMP4B  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4C  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4D  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4E  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4F  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4G  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP4H  le_b    clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5   le_b    rde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds only
XMP6   le_b    wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds only
XMN4   le_b    wde_b   n1      vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ stack of three, 30 fF in 2 ns at ss 0 C
XMN5   n1      rde_b   n2      vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMN6   n2      clk_b   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ clk_b rises first, at the foot

* le
XMP7A  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ five fingers, 6 control latches, the data enable and wire, 45 fF
XMP7B  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7C  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7D  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP7E  le      le_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN7   le      le_b    vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* clk closes the latches directly, ahead of the pfet edge on le_b, so the
* address and din hold times stay short at sf 0 C. The le pull-ups give way
* until le_b has risen.
XMN7C  le      clk     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* data latch enable, dle_b low while le is high and we or cal_sel is high
* The 16 data latches open only for a write, so a read moves neither their
* set and reset nodes nor their enable. we is the pin itself, ahead of the
* port mux, so dle opens as many stages after the pin as the data latch's
* own mux. cal_sel keeps the data latches following le through
* calibration, whose writes come from the controller.
XMN8   dle_b   we      d1      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ we rises last, at the output
XMN9   dle_b   cal_sel d1      vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN10  d1      le      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP8A  dle_b   le      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers close the data latches at clk rising
XMP8B  dle_b   le      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* The series pair only closes the data latches when we falls in the clk
* low time before a read. Nothing waits for that edge, because le closes
* them through XMP8 at every clk rising.
XMP9   dle_b   we      d2      vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP10  d2      cal_sel vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* dle
XMP11A dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ nine fingers, 16 latch gates and wire, 110 fF
XMP11B dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11C dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11D dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11E dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11F dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11G dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11H dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP11I dle     dle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN11  dle     dle_b   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN11C dle     clk     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ as XMN7C
.ends latch_enable
