write path: write timing, latch enable, row and write drivers on 16 rows at 5 MHz
* ------------------------------------------------------------------
* write_path.sp         write timing and latch enable on the array
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------
.include pin_driver.inc

* one column: write driver, 15 cell loads and the far-row cell
* hi and lo set the checkerboard of the loads' read devices. Read
* wordlines and read bitlines rest at vdd.
.subckt bench_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ d wde wbl wblb hi lo vdd vss
Xwrite d wde wbl wblb vdd vss write_driver
Xload0  wwl0   wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload1  wwl1   wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload2  wwl2   wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload3  wwl3   wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload4  wwl4   wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload5  wwl5   wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload6  wwl6   wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload7  wwl7   wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload8  wwl8   wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload9  wwl9   wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload10 wwl10  wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload11 wwl11  wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload12 wwl12  wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xload13 wwl13  wbl wblb vdd vdd vdd lo hi vdd vss sram8t_load
Xload14 wwl14  wbl wblb vdd vdd vdd hi lo vdd vss sram8t_load
Xcell   wwl15  wbl wblb vdd vdd vdd vdd vss sram8t_cell
.ends bench_column

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vss    vss    0 0
Vbench vbench 0 {vdd}

* ------------------------------------------------------------------
* Stimulus (through pin drivers, so the sources are inverted)
* ------------------------------------------------------------------
* clk rises at 200, 400, 600 and 800 ns and stays high 100 ns. Pins
* change 25 ns before each rise: write 1, write 0, a read-like cycle
* with din at 1, write 1.
Vclk_in clk_in 0 pwl(0 {vdd} 200n {vdd} 200.5n 0 300n 0 300.5n {vdd}
+                          400n {vdd} 400.5n 0 500n 0 500.5n {vdd}
+                          600n {vdd} 600.5n 0 700n 0 700.5n {vdd}
+                          800n {vdd} 800.5n 0 900n 0 900.5n {vdd})
Vce_in  ce_in  0 pwl(0 {vdd} 175n {vdd} 175.5n 0)
Vwe_in  we_in  0 pwl(0 {vdd} 175n {vdd} 175.5n 0 575n 0 575.5n {vdd} 775n {vdd} 775.5n 0)
Vdin_in din_in 0 pwl(0 {vdd} 175n {vdd} 175.5n 0 375n 0 375.5n {vdd} 575n {vdd} 575.5n 0)

Xdrv_clk  clk_in  clk  vbench 0 pin_driver
Xdrv_ce   ce_in   ce   vbench 0 pin_driver
Xdrv_we   we_in   we   vbench 0 pin_driver

* one din pin a data latch, as in the macro
Xdrv_din0  din_in  din0   vbench 0 pin_driver
Xdrv_din1  din_in  din1   vbench 0 pin_driver
Xdrv_din2  din_in  din2   vbench 0 pin_driver
Xdrv_din3  din_in  din3   vbench 0 pin_driver
Xdrv_din4  din_in  din4   vbench 0 pin_driver
Xdrv_din5  din_in  din5   vbench 0 pin_driver
Xdrv_din6  din_in  din6   vbench 0 pin_driver
Xdrv_din7  din_in  din7   vbench 0 pin_driver
Xdrv_din8  din_in  din8   vbench 0 pin_driver
Xdrv_din9  din_in  din9   vbench 0 pin_driver
Xdrv_din10 din_in  din10  vbench 0 pin_driver
Xdrv_din11 din_in  din11  vbench 0 pin_driver
Xdrv_din12 din_in  din12  vbench 0 pin_driver
Xdrv_din13 din_in  din13  vbench 0 pin_driver
Xdrv_din14 din_in  din14  vbench 0 pin_driver
Xdrv_din15 din_in  din15  vbench 0 pin_driver

* ------------------------------------------------------------------
* Input latches
* ------------------------------------------------------------------
* The six control latches load le and the 16 data latches dle. The
* address latches hold row 15, whose predecoded selects come from the
* pins above.
Xlatch_ce  ce  vss vss le le_b ce_l ce_lb vdd vss input_latch
Xlatch_we  we  vss vss le le_b we_l we_lb vdd vss input_latch
Xlatch_a0  vdd vss vss le le_b a0_l a0_lb vdd vss input_latch
Xlatch_a1  vdd vss vss le le_b a1_l a1_lb vdd vss input_latch
Xlatch_a2  vdd vss vss le le_b a2_l a2_lb vdd vss input_latch
Xlatch_a3  vdd vss vss le le_b a3_l a3_lb vdd vss input_latch
Xlatch_d0  din0   vss vss dle le_b d0_l d0_lb vdd vss data_latch
Xlatch_d1  din1   vss vss dle le_b d1_l d1_lb vdd vss data_latch
Xlatch_d2  din2   vss vss dle le_b d2_l d2_lb vdd vss data_latch
Xlatch_d3  din3   vss vss dle le_b d3_l d3_lb vdd vss data_latch
Xlatch_d4  din4   vss vss dle le_b d4_l d4_lb vdd vss data_latch
Xlatch_d5  din5   vss vss dle le_b d5_l d5_lb vdd vss data_latch
Xlatch_d6  din6   vss vss dle le_b d6_l d6_lb vdd vss data_latch
Xlatch_d7  din7   vss vss dle le_b d7_l d7_lb vdd vss data_latch
Xlatch_d8  din8   vss vss dle le_b d8_l d8_lb vdd vss data_latch
Xlatch_d9  din9   vss vss dle le_b d9_l d9_lb vdd vss data_latch
Xlatch_d10 din10  vss vss dle le_b d10_l d10_lb vdd vss data_latch
Xlatch_d11 din11  vss vss dle le_b d11_l d11_lb vdd vss data_latch
Xlatch_d12 din12  vss vss dle le_b d12_l d12_lb vdd vss data_latch
Xlatch_d13 din13  vss vss dle le_b d13_l d13_lb vdd vss data_latch
Xlatch_d14 din14  vss vss dle le_b d14_l d14_lb vdd vss data_latch
Xlatch_d15 din15  vss vss dle le_b d15_l d15_lb vdd vss data_latch

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
Xwrite_timing clk ce_l we_l wde wle vdd vss write_timing
Xlatch_enable clk vss wde we vss le le_b dle vdd vss latch_enable

* ------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------
* rde is held low, and the read footer is a kit nfet that stays off. Row 15
* is the addressed row; every other row has a deselecting bit high.
XMfoot foot vss vss vss sky130_fd_pr__nfet_01v8 w=8.00 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
Xrow0   vdd vss vss vss clk vss foot wle rwl0   wwl0   vdd vss row_driver
Xrow1   vdd vss vss vss clk vss foot wle rwl1   wwl1   vdd vss row_driver
Xrow2   vdd vss vss vss clk vss foot wle rwl2   wwl2   vdd vss row_driver
Xrow3   vdd vss vss vss clk vss foot wle rwl3   wwl3   vdd vss row_driver
Xrow4   vdd vss vss vss clk vss foot wle rwl4   wwl4   vdd vss row_driver
Xrow5   vdd vss vss vss clk vss foot wle rwl5   wwl5   vdd vss row_driver
Xrow6   vdd vss vss vss clk vss foot wle rwl6   wwl6   vdd vss row_driver
Xrow7   vdd vss vss vss clk vss foot wle rwl7   wwl7   vdd vss row_driver
Xrow8   vdd vss vss vss clk vss foot wle rwl8   wwl8   vdd vss row_driver
Xrow9   vdd vss vss vss clk vss foot wle rwl9   wwl9   vdd vss row_driver
Xrow10  vdd vss vss vss clk vss foot wle rwl10  wwl10  vdd vss row_driver
Xrow11  vdd vss vss vss clk vss foot wle rwl11  wwl11  vdd vss row_driver
Xrow12  vdd vss vss vss clk vss foot wle rwl12  wwl12  vdd vss row_driver
Xrow13  vdd vss vss vss clk vss foot wle rwl13  wwl13  vdd vss row_driver
Xrow14  vdd vss vss vss clk vss foot wle rwl14  wwl14  vdd vss row_driver
Xrow15  vss vss vss vss clk vss foot wle rwl15  wwl15  vdd vss row_driver

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
Xcol0  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d0_l wde wbl0 wblb0 vdd vss vdd vss bench_column
Xcol1  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d1_l wde wbl1 wblb1 vss vdd vdd vss bench_column
Xcol2  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d2_l wde wbl2 wblb2 vdd vss vdd vss bench_column
Xcol3  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d3_l wde wbl3 wblb3 vss vdd vdd vss bench_column
Xcol4  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d4_l wde wbl4 wblb4 vdd vss vdd vss bench_column
Xcol5  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d5_l wde wbl5 wblb5 vss vdd vdd vss bench_column
Xcol6  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d6_l wde wbl6 wblb6 vdd vss vdd vss bench_column
Xcol7  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d7_l wde wbl7 wblb7 vss vdd vdd vss bench_column
Xcol8  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d8_l wde wbl8 wblb8 vdd vss vdd vss bench_column
Xcol9  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d9_l wde wbl9 wblb9 vss vdd vdd vss bench_column
Xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d10_l wde wbl10 wblb10 vdd vss vdd vss bench_column
Xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d11_l wde wbl11 wblb11 vss vdd vdd vss bench_column
Xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d12_l wde wbl12 wblb12 vdd vss vdd vss bench_column
Xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d13_l wde wbl13 wblb13 vss vdd vdd vss bench_column
Xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d14_l wde wbl14 wblb14 vdd vss vdd vss bench_column
Xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 d15_l wde wbl15 wblb15 vss vdd vdd vss bench_column

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* The array lines have none: the extracted cell and sram8t_load carry
* the drawn line capacitance of each cell pitch.
Cw_clk  clk  vss 10f
Cw_le   le   vss 10f
Cw_dle  dle  vss 15f
Cw_le_b le_b vss 15f
Cw_wde  wde  vss 10f
Cw_wle  wle  vss 10f

* far row holds 0 at the start
.ic v(xcol0.xcell.q)=0 v(xcol1.xcell.q)=0 v(xcol2.xcell.q)=0 v(xcol3.xcell.q)=0 v(xcol4.xcell.q)=0 v(xcol5.xcell.q)=0 v(xcol6.xcell.q)=0 v(xcol7.xcell.q)=0
.ic v(xcol8.xcell.q)=0 v(xcol9.xcell.q)=0 v(xcol10.xcell.q)=0 v(xcol11.xcell.q)=0 v(xcol12.xcell.q)=0 v(xcol13.xcell.q)=0 v(xcol14.xcell.q)=0 v(xcol15.xcell.q)=0
.ic v(xcol0.xcell.qb)={vdd} v(xcol1.xcell.qb)={vdd} v(xcol2.xcell.qb)={vdd} v(xcol3.xcell.qb)={vdd} v(xcol4.xcell.qb)={vdd} v(xcol5.xcell.qb)={vdd} v(xcol6.xcell.qb)={vdd} v(xcol7.xcell.qb)={vdd}
.ic v(xcol8.xcell.qb)={vdd} v(xcol9.xcell.qb)={vdd} v(xcol10.xcell.qb)={vdd} v(xcol11.xcell.qb)={vdd} v(xcol12.xcell.qb)={vdd} v(xcol13.xcell.qb)={vdd} v(xcol14.xcell.qb)={vdd} v(xcol15.xcell.qb)={vdd}

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
.control
set num_threads=1
save clk wde wle le le_b wwl0 wwl15 wbl0 wblb0 wbl15 wblb15 vdd
save xwrite_timing.rdet xwrite_timing.rwwl
save xcol0.xcell.q xcol0.xcell.qb xcol1.xcell.q xcol1.xcell.qb xcol2.xcell.q xcol2.xcell.qb xcol3.xcell.q xcol3.xcell.qb xcol4.xcell.q xcol4.xcell.qb xcol5.xcell.q xcol5.xcell.qb xcol6.xcell.q xcol6.xcell.qb xcol7.xcell.q xcol7.xcell.qb xcol8.xcell.q xcol8.xcell.qb xcol9.xcell.q xcol9.xcell.qb xcol10.xcell.q xcol10.xcell.qb xcol11.xcell.q xcol11.xcell.qb xcol12.xcell.q xcol12.xcell.qb xcol13.xcell.q xcol13.xcell.qb xcol14.xcell.q xcol14.xcell.qb xcol15.xcell.q xcol15.xcell.qb
tran 0.1n 1100n 0 1n

let rail = v(vdd)[0]
let half = rail / 2
let tenth = rail / 10
let restored = 0.875 * rail
let q0 = v(xcol0.xcell.q)
let qb0 = v(xcol0.xcell.qb)
let q1 = v(xcol1.xcell.q)
let qb1 = v(xcol1.xcell.qb)
let q2 = v(xcol2.xcell.q)
let qb2 = v(xcol2.xcell.qb)
let q3 = v(xcol3.xcell.q)
let qb3 = v(xcol3.xcell.qb)
let q4 = v(xcol4.xcell.q)
let qb4 = v(xcol4.xcell.qb)
let q5 = v(xcol5.xcell.q)
let qb5 = v(xcol5.xcell.qb)
let q6 = v(xcol6.xcell.q)
let qb6 = v(xcol6.xcell.qb)
let q7 = v(xcol7.xcell.q)
let qb7 = v(xcol7.xcell.qb)
let q8 = v(xcol8.xcell.q)
let qb8 = v(xcol8.xcell.qb)
let q9 = v(xcol9.xcell.q)
let qb9 = v(xcol9.xcell.qb)
let q10 = v(xcol10.xcell.q)
let qb10 = v(xcol10.xcell.qb)
let q11 = v(xcol11.xcell.q)
let qb11 = v(xcol11.xcell.qb)
let q12 = v(xcol12.xcell.q)
let qb12 = v(xcol12.xcell.qb)
let q13 = v(xcol13.xcell.q)
let qb13 = v(xcol13.xcell.qb)
let q14 = v(xcol14.xcell.q)
let qb14 = v(xcol14.xcell.qb)
let q15 = v(xcol15.xcell.q)
let qb15 = v(xcol15.xcell.qb)

* cycles: clk rise, data, write
compose starts values 200e-9 400e-9 600e-9 800e-9
compose data values 1 0 0 1
compose writes values 1 1 0 1

let write_errors = 0
let spurious = 0
let missing = 0
let wwl_ns = 1e3
let clk_to_wwl_ns = 0
let wwl_end_ns = 0
let wle_after_wde_ns = 1e3
let wle_before_clk_fall_ns = 1e3
let driven_before_wwl_ns = 1e3
let wde_after_wwl_ns = 1e3
let latch_close_ns = 0
let latch_reopen_ns = 0
let flip_ns = 0
let flip_margin_ns = 1e3
let replica_bitline_lag_ns = 1e3
let replica_wwl_lag_ns = 1e3
let restore_ns = 0

* every far-row cell still holds its initial 0 before the first edge
let start_errors = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let node = q$c
  let level = -1
  meas tran level find node at=195e-9
  if level > 0.1 * rail or level < -0.5
    let start_errors = start_errors + 1
  end
end

let k = 0
while k < 4
  let t_from = starts[k] - 10e-9
  let t_check = starts[k] + 195e-9
  let bit = data[k]

  * clock and latch enable
  let t_clkr = -1
  let t_clkf = -1
  let t_lebr = -1
  meas tran t_clkr when v(clk)=$&half rise=1 td=$&t_from
  meas tran t_clkf when v(clk)=$&half fall=1 td=$&t_from
  meas tran t_lebr when v(le_b)=$&half rise=1 td=$&t_from
  let t_ler = -1
  if t_clkf > 0
    meas tran t_ler when v(le)=$&half rise=1 td=$&t_clkf
  end
  if t_clkr > 0 and t_clkf > t_clkr and t_lebr > 0 and t_ler > t_clkf
    let close = (t_lebr - t_clkr) * 1e9
    let reopen = (t_ler - t_clkf) * 1e9
    if close > latch_close_ns
      let latch_close_ns = close
    end
    if reopen > latch_reopen_ns
      let latch_reopen_ns = reopen
    end
  else
    echo error: clk or latch enable crossing missing in cycle $&k
    let missing = missing + 1
  end

  * write pulse
  if writes[k] > 0.5
    let t_wder = -1
    let t_wler = -1
    let t_wwlr10 = -1
    let t_wwlr = -1
    let t_wwlf = -1
    let t_wwlf10 = -1
    let t_wdef = -1
    let t_bl0 = -1
    let t_bl15 = -1
    meas tran t_wder when v(wde)=$&half rise=1 td=$&t_from
    meas tran t_wler when v(wle)=$&half rise=1 td=$&t_from
    meas tran t_wwlr10 when v(wwl15)=$&tenth rise=1 td=$&t_from
    meas tran t_wwlr when v(wwl15)=$&half rise=1 td=$&t_from
    meas tran t_wwlf when v(wwl15)=$&half fall=1 td=$&t_from
    meas tran t_wwlf10 when v(wwl15)=$&tenth fall=1 td=$&t_from
    meas tran t_wdef when v(wde)=$&half fall=1 td=$&t_from
    if bit > 0.5
      meas tran t_bl0 when v(wblb0)=$&tenth fall=1 td=$&t_from
      meas tran t_bl15 when v(wblb15)=$&tenth fall=1 td=$&t_from
    else
      meas tran t_bl0 when v(wbl0)=$&tenth fall=1 td=$&t_from
      meas tran t_bl15 when v(wbl15)=$&tenth fall=1 td=$&t_from
    end
    let t_bl = t_bl0
    if t_bl15 > t_bl
      let t_bl = t_bl15
    end

    * replicas: the bitline copy trips after the columns, the wordline copy
    * falls after the rows
    let t_rdet = -1
    let t_rwwlf10 = -1
    meas tran t_rdet when v(xwrite_timing.rdet)=$&half rise=1 td=$&t_from
    meas tran t_rwwlf10 when v(xwrite_timing.rwwl)=$&tenth fall=1 td=$&t_from
    if t_rdet > 0 and t_bl > 0
      let lag = (t_rdet - t_bl) * 1e9
      if lag < replica_bitline_lag_ns
        let replica_bitline_lag_ns = lag
      end
    else
      echo error: replica bitline crossing missing in cycle $&k
      let missing = missing + 1
    end
    if t_wder > 0 and t_wler > 0 and t_wwlr > t_wwlr10 and t_wwlf > t_wwlr and t_wwlf10 > t_wwlf and t_wdef > 0 and t_bl0 > 0 and t_bl15 > 0 and t_clkr > 0
      let width = (t_wwlf - t_wwlr) * 1e9
      let rise = (t_wwlr - t_clkr) * 1e9
      let wwl_end = (t_wwlf - t_clkr) * 1e9
      let lead = (t_wler - t_wder) * 1e9
      let spare = (t_clkf - t_wler) * 1e9
      if spare < wle_before_clk_fall_ns
        let wle_before_clk_fall_ns = spare
      end
      let driven = (t_wwlr10 - t_bl) * 1e9
      let lag = (t_wdef - t_wwlf10) * 1e9
      if width < wwl_ns
        let wwl_ns = width
      end
      if rise > clk_to_wwl_ns
        let clk_to_wwl_ns = rise
      end
      if wwl_end > wwl_end_ns
        let wwl_end_ns = wwl_end
      end
      if lead < wle_after_wde_ns
        let wle_after_wde_ns = lead
      end
      if driven < driven_before_wwl_ns
        let driven_before_wwl_ns = driven
      end
      if lag < wde_after_wwl_ns
        let wde_after_wwl_ns = lag
      end
      if t_rwwlf10 > 0
        let lag = (t_rwwlf10 - t_wwlf10) * 1e9
        if lag < replica_wwl_lag_ns
          let replica_wwl_lag_ns = lag
        end
      else
        echo error: replica wordline crossing missing in cycle $&k
        let missing = missing + 1
      end
    else
      echo error: write pulse crossing missing in cycle $&k
      let missing = missing + 1
    end
  else
    let wde_peak = -1
    let wwl_peak = -1
    meas tran wde_peak max v(wde) from=$&t_from to=$&t_check
    meas tran wwl_peak max v(wwl15) from=$&t_from to=$&t_check
    if wde_peak > tenth or wwl_peak > tenth or wde_peak < -0.5
      let spurious = spurious + 1
    end
  end

  * every far-row cell holds the data just before the next edge
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node = q$c
    let level = -1
    meas tran level find node at=$&t_check
    if bit > 0.5
      if level < 0.9 * rail
        let write_errors = write_errors + 1
      end
    else
      if level > 0.1 * rail or level < -0.5
        let write_errors = write_errors + 1
      end
    end

    * flip when the two storage nodes cross, restore of the rising node
    if writes[k] > 0.5 and t_wwlr > 0 and t_wwlf > 0
      if bit > 0.5
        let node = q$c
        let split = q$c - qb$c
      else
        let node = qb$c
        let split = qb$c - q$c
      end
      let t_flip = -1
      let t_up = -1
      let before = 1
      meas tran before find split at=$&t_wwlr10
      if before < 0
        meas tran t_flip when split=0 rise=1 td=$&t_wwlr10
      end
      meas tran t_up when node=$&restored rise=1 td=$&t_wwlr10
      if t_flip > 0 and t_up > 0
        let flip = (t_flip - t_wwlr) * 1e9
        let restore = (t_up - t_wwlf) * 1e9
        if flip > flip_ns
          let flip_ns = flip
        end
        let spare = (t_wwlf - t_flip) * 1e9
        if spare < flip_margin_ns
          let flip_margin_ns = spare
        end
        if restore > restore_ns
          let restore_ns = restore
        end
      end
    end
  end
  let k = k + 1
end

* an unselected row never sees its wordline rise
let idle_row_wwl_mv = 1e3 * vecmax(v(wwl0))

* wwl inside the driven window on every write, and every written cell
* flipped before wwl fell
let wle_nested = 0
if missing = 0 and driven_before_wwl_ns > 0 and wde_after_wwl_ns > 0 and flip_margin_ns > 0 and flip_margin_ns < 1e3
  let wle_nested = 1
end

echo start_errors = $&start_errors
echo write_errors = $&write_errors
echo spurious_writes = $&spurious
echo idle_row_wwl_mv = $&idle_row_wwl_mv
echo missing_crossings = $&missing
echo wle_nested = $&wle_nested
if missing = 0
  echo wwl_ns = $&wwl_ns
  echo clk_to_wwl_ns = $&clk_to_wwl_ns
  echo wwl_end_ns = $&wwl_end_ns
  echo wle_after_wde_ns = $&wle_after_wde_ns
  echo wle_before_clk_fall_ns = $&wle_before_clk_fall_ns
  echo driven_before_wwl_ns = $&driven_before_wwl_ns
  echo wde_after_wwl_ns = $&wde_after_wwl_ns
  echo latch_close_ns = $&latch_close_ns
  echo latch_reopen_ns = $&latch_reopen_ns
  echo flip_ns = $&flip_ns
  echo flip_margin_ns = $&flip_margin_ns
  echo replica_bitline_lag_ns = $&replica_bitline_lag_ns
  echo replica_wwl_lag_ns = $&replica_wwl_lag_ns
  echo restore_ns = $&restore_ns
end
.endc

.end
