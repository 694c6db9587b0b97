* ------------------------------------------------------------------
* row_driver.sp         row select, read and write wordline drivers
* ------------------------------------------------------------------
.subckt row_driver n0 n1 n2 n3 clk rde foot wle rwl wwl vdd vss

* row select, precharged while clk is low
* Every row is selected while clk is low. At clk rising a dynamic NOR
* discharges the rows whose address differs in any bit (n0 to n3 are the
* latched bits that this row needs low), so the selected row's sel never
* switches and no pfet edge lies between clk and the wordline.
XMP1   sel    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ precharge, within the clk low time at ss 0 C
XMN1   sel    n0     ev     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN2   sel    n1     ev     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN3   sel    n2     ev     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN4   sel    n3     ev     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN5   ev     clk    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ evaluate, shared by the four bits

* keeper
* Holds the selected row through a long clk high time. The long pfet
* gives way to a single discharging bit at every corner.
XMP2   sel_b  sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6   sel_b  sel    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3   sel    sel_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read wordline
* The pull-down is small, so the shared foot that the cut leaves behind
* holds little charge against the 16 read bitlines. One pull-up finger
* holds an idle row, because the cut keeps every read bitline above 0.5 V
* and the reverse read current is then small. Fifteen row selects switch
* in every read, so each um of gate on sel costs about 0.03 uA of supply.
XMN7   rwl    sel    foot   vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ 16 read currents with 30 mV at tt
XMP4   rwl    sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ holds an idle row against reverse read current
XMP6   rwl    rde    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ restores the selected row after the read, and every row while clk is low

* write wordline
XMP7   wwl_b   sel     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only: sel falls before wle rises
XMP8A  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ three fingers: wle falling ends the write
XMP8B  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP8C  wwl_b   wle     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN8   wwl_b   wle     mw      vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ wle rises last, at the output
XMN9   mw      sel     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ half of XMN8, to keep gate off sel
XMP9A  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ four fingers, 88 fF of wwl in 10 ns at ss 0 C
XMP9B  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9C  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMP9D  wwl     wwl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMN10  wwl     wwl_b   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58 $ write_timing's replica copies this stage
.ends row_driver
