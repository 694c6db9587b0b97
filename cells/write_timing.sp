* ------------------------------------------------------------------
* write_timing.sp       write driver and write wordline enables
* ------------------------------------------------------------------
.subckt write_timing clk ce we wde wle vdd vss

* write set, active low
XMP1   wset_b  clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP2   wset_b  ce      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3   wset_b  we      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1   wset_b  clk     s1      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ stack of three into 10 fF
XMN2   s1      we      s2      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN3   s2      ce      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP4   wset    wset_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN4   wset    wset_b  vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* write driver enable
* wde_on falls only once clk, wle and the replica wordline are all low,
* so the bitlines are released after the rows' wordline has discharged
* through a copy of its own driver.
XMP5A  wde_on  wset_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers start the write, 12 fF
XMP5B  wde_on  wset_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP5C  wde_on  wset_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP6   wde_on  wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds only
XMP7   wde_on  hold_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds only
XMN5   wde_on  hold_b  h1      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ hold_b rises last, at the output
XMN6   h1      wle_b   h2      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN7   h2      wset_b  vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP8A  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ six fingers, 35 fF of wde driver gates; ends the write at sf 0 C
XMP8B  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8C  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8D  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8E  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8F  wde_b   wde_on  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN8   wde_b   wde_on  vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* wde driver
* Twenty fingers lift 16 write drivers (6 um of gate each) and wire,
* about 170 fF, in 12 ns at sf 0 C.
XMP9A  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9B  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9C  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9D  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9E  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9F  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9G  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9H  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9I  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9J  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9K  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9L  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9M  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9N  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9O  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9P  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9Q  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9R  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9S  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9T  wde     wde_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN9   wde     wde_b   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ releases the bitlines

* replica write bitline
* Half the write driver's stack into the drain junctions of 16 cells,
* so it falls later than any column with its wire.
XMP10  rbl     wde     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as the driver's release pfet
XMN10  rbl     vdd     rb1     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ half of 4 um
XMN11  rb1     wde     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ half of 4 um
XMJ1   rbl     vss     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=7.571 as=0.122 pd=80.32 ps=1.42 $ drains of 64 access fingers
XMP11A rdet    rbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers against 4 um: trips near vss
XMP11B rdet    rbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN12  rdet    rbl     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* write wordline enable
* clk ends wle directly, and wset keeps a late replica bitline from
* raising wle in the next cycle.
XMP12  wle_b   rdet    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP13A wle_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ four fingers end the write at clk falling, 25 fF
XMP13B wle_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP13C wle_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP13D wle_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP14  wle_b   wset    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN13  wle_b   rdet    w1      vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ rdet rises last, at the output
XMN14  w1      clk     w2      vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XMN15  w2      wset    vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XMP15A wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ twelve fingers, 16 row drivers and wire, 120 fF
XMP15B wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15C wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15D wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15E wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15F wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15G wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15H wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15I wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15J wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15K wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP15L wle     wle_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN16  wle     wle_b   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ ends every wordline

* replica write wordline
* A row driver's wordline stage with its select tied on, loaded with the
* access gates of one row, and a weaker pull-down so that it falls last.
XMP16  rwwl_b  vdd     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the row's select pfet, off
XMP17A rwwl_b  wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as the row driver
XMP17B rwwl_b  wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP17C rwwl_b  wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN17  rwwl_b  wle     r1      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMN18  r1      vdd     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18A rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ as the row driver
XMP18B rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18C rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18D rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18E rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18F rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18G rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP18H rwwl    rwwl_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN19  rwwl    rwwl_b  vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of a row's 3 um, against the wire that the copy lacks

* access gates of one row, 8 x 0.55/0.25 a cell
XMC1   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC2   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC3   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC4   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC5   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC6   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC7   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC8   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC9   vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC10  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC11  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC12  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC13  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC14  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC15  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC16  vss     rwwl    vss     vss  sky130_fd_pr__nfet_01v8 w=4.40 l=0.25 ad=1.276 as=1.276 pd=9.38 ps=9.38

* wordline low detect
XMP19A hold_b  rwwl    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ two fingers against 3 um: trips below mid-rail
XMP19B hold_b  rwwl    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN20  hold_b  rwwl    vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
.ends write_timing
