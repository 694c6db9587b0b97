replica delay: clk to rde, replica row and delay chain to sae, codes 0 to 7
* ------------------------------------------------------------------
* replica_delay.sp      read timing path against the delay code
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------
.param b0 = 0
.param b1 = 0
.param b2 = 0

* ------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------
.include pin_driver.inc

* read devices and read bitline wire of one cell, until sram8t_load is placed
.subckt bench_cell rwl rbl rblb d db vss
XRDQ  rblb d   rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDQB rbl  db  rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rbl  rbl  vss 0.5f
Cw_rblb rblb vss 0.5f
.ends bench_cell

* read devices of one cell in a column that is not simulated
.subckt bench_row_cell rwl d db vdd vss
XRDQ  vdd  d   rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDQB vdd  db  rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rwl  rwl  vss 0.5f
.ends bench_row_cell

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------
* Stimulus (through pin drivers, so the sources are inverted)
* ------------------------------------------------------------------
* read at 20 ns, write at 220 ns, 5 MHz with a 100 ns high phase
Vclk_in clk_in 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 120n 0 120.5n {vdd}
+                          220n {vdd} 220.5n 0 320n 0 320.5n {vdd})
Vwe_in  we_in  0 pwl(0 {vdd} 150n {vdd} 150.5n 0)
Vce_in  ce_in  0 0
Va_in   a_in   0 0
Vc0_in  c0_in  0 {vdd*(1-b0)}
Vc1_in  c1_in  0 {vdd*(1-b1)}
Vc2_in  c2_in  0 {vdd*(1-b2)}

Xdrv_clk clk_in clk vdd vss pin_driver
Xdrv_we  we_in  we  vdd vss pin_driver
Xdrv_ce  ce_in  ce  vdd vss pin_driver
Xdrv_a   a_in   a   vdd vss pin_driver
Xdrv_c0  c0_in  c0  vdd vss pin_driver
Xdrv_c1  c1_in  c1  vdd vss pin_driver
Xdrv_c2  c2_in  c2  vdd vss pin_driver

* ------------------------------------------------------------------
* Input latches, address 15 (far row)
* ------------------------------------------------------------------
Xlatch_ce ce  vss vss le le_b ce_l ce_lb vdd vss input_latch
Xlatch_we we  vss vss le le_b we_l we_lb vdd vss input_latch
Xlatch_a0 a   vss vss le le_b a0_l a0_lb vdd vss input_latch
Xlatch_a1 a   vss vss le le_b a1_l a1_lb vdd vss input_latch
Xlatch_a2 a   vss vss le le_b a2_l a2_lb vdd vss input_latch
Xlatch_a3 a   vss vss le le_b a3_l a3_lb vdd vss input_latch
Xlatch_d0  vss vss vss le le_b d0_l  d0_lb  vdd vss input_latch
Xlatch_d1  vss vss vss le le_b d1_l  d1_lb  vdd vss input_latch
Xlatch_d2  vss vss vss le le_b d2_l  d2_lb  vdd vss input_latch
Xlatch_d3  vss vss vss le le_b d3_l  d3_lb  vdd vss input_latch
Xlatch_d4  vss vss vss le le_b d4_l  d4_lb  vdd vss input_latch
Xlatch_d5  vss vss vss le le_b d5_l  d5_lb  vdd vss input_latch
Xlatch_d6  vss vss vss le le_b d6_l  d6_lb  vdd vss input_latch
Xlatch_d7  vss vss vss le le_b d7_l  d7_lb  vdd vss input_latch
Xlatch_d8  vss vss vss le le_b d8_l  d8_lb  vdd vss input_latch
Xlatch_d9  vss vss vss le le_b d9_l  d9_lb  vdd vss input_latch
Xlatch_d10 vss vss vss le le_b d10_l d10_lb vdd vss input_latch
Xlatch_d11 vss vss vss le le_b d11_l d11_lb vdd vss input_latch
Xlatch_d12 vss vss vss le le_b d12_l d12_lb vdd vss input_latch
Xlatch_d13 vss vss vss le le_b d13_l d13_lb vdd vss input_latch
Xlatch_d14 vss vss vss le le_b d14_l d14_lb vdd vss input_latch
Xlatch_d15 vss vss vss le le_b d15_l d15_lb vdd vss input_latch

* ------------------------------------------------------------------
* Timing path
* ------------------------------------------------------------------
Xpulse   clk ce_l we_l sae rde wde wle le le_b vdd vss pulse_gen
Xfooter  foot rde vss rwl_footer
Xreplica rde rrwl vdd vss replica_row
Xdelay   rrwl rde c0 c1 c2 sae vdd vss delay_chain

* ------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------
Xpre0 a0_l a0_lb a1_l a1_lb p0_0 p0_1 p0_2 p0_3 vdd vss predecoder
Xpre1 a2_l a2_lb a3_l a3_lb p1_0 p1_1 p1_2 p1_3 vdd vss predecoder
Xrow0  p0_0 p1_0 rde foot wle rwl0  wwl0  vdd vss row_driver
Xrow1  p0_1 p1_0 rde foot wle rwl1  wwl1  vdd vss row_driver
Xrow2  p0_2 p1_0 rde foot wle rwl2  wwl2  vdd vss row_driver
Xrow3  p0_3 p1_0 rde foot wle rwl3  wwl3  vdd vss row_driver
Xrow4  p0_0 p1_1 rde foot wle rwl4  wwl4  vdd vss row_driver
Xrow5  p0_1 p1_1 rde foot wle rwl5  wwl5  vdd vss row_driver
Xrow6  p0_2 p1_1 rde foot wle rwl6  wwl6  vdd vss row_driver
Xrow7  p0_3 p1_1 rde foot wle rwl7  wwl7  vdd vss row_driver
Xrow8  p0_0 p1_2 rde foot wle rwl8  wwl8  vdd vss row_driver
Xrow9  p0_1 p1_2 rde foot wle rwl9  wwl9  vdd vss row_driver
Xrow10 p0_2 p1_2 rde foot wle rwl10 wwl10 vdd vss row_driver
Xrow11 p0_3 p1_2 rde foot wle rwl11 wwl11 vdd vss row_driver
Xrow12 p0_0 p1_3 rde foot wle rwl12 wwl12 vdd vss row_driver
Xrow13 p0_1 p1_3 rde foot wle rwl13 wwl13 vdd vss row_driver
Xrow14 p0_2 p1_3 rde foot wle rwl14 wwl14 vdd vss row_driver
Xrow15 p0_3 p1_3 rde foot wle rwl15 wwl15 vdd vss row_driver

* ------------------------------------------------------------------
* Column 0, checkerboard (row 15 holds 0, so rbl falls)
* ------------------------------------------------------------------
Xcell0  rwl0  rbl rblb vdd vss vss bench_cell
Xcell1  rwl1  rbl rblb vss vdd vss bench_cell
Xcell2  rwl2  rbl rblb vdd vss vss bench_cell
Xcell3  rwl3  rbl rblb vss vdd vss bench_cell
Xcell4  rwl4  rbl rblb vdd vss vss bench_cell
Xcell5  rwl5  rbl rblb vss vdd vss bench_cell
Xcell6  rwl6  rbl rblb vdd vss vss bench_cell
Xcell7  rwl7  rbl rblb vss vdd vss bench_cell
Xcell8  rwl8  rbl rblb vdd vss vss bench_cell
Xcell9  rwl9  rbl rblb vss vdd vss bench_cell
Xcell10 rwl10 rbl rblb vdd vss vss bench_cell
Xcell11 rwl11 rbl rblb vss vdd vss bench_cell
Xcell12 rwl12 rbl rblb vdd vss vss bench_cell
Xcell13 rwl13 rbl rblb vss vdd vss bench_cell
Xcell14 rwl14 rbl rblb vdd vss vss bench_cell
Xcell15 rwl15 rbl rblb vss vdd vss bench_cell
Xprecharge0 rbl rblb rde vdd vss rbl_precharge
Xsense0     rbl rblb sae s_b r_b vdd vss sense_amp
Xlatch0     s_b r_b dout vdd vss dout_latch
Cdout dout vss 12f

* ------------------------------------------------------------------
* Row 15, columns 1 to 15
* ------------------------------------------------------------------
Xrc1  rwl15 vdd vss vdd vss bench_row_cell
Xrc2  rwl15 vss vdd vdd vss bench_row_cell
Xrc3  rwl15 vdd vss vdd vss bench_row_cell
Xrc4  rwl15 vss vdd vdd vss bench_row_cell
Xrc5  rwl15 vdd vss vdd vss bench_row_cell
Xrc6  rwl15 vss vdd vdd vss bench_row_cell
Xrc7  rwl15 vdd vss vdd vss bench_row_cell
Xrc8  rwl15 vss vdd vdd vss bench_row_cell
Xrc9  rwl15 vdd vss vdd vss bench_row_cell
Xrc10 rwl15 vss vdd vdd vss bench_row_cell
Xrc11 rwl15 vdd vss vdd vss bench_row_cell
Xrc12 rwl15 vss vdd vdd vss bench_row_cell
Xrc13 rwl15 vdd vss vdd vss bench_row_cell
Xrc14 rwl15 vss vdd vdd vss bench_row_cell
Xrc15 rwl15 vdd vss vdd vss bench_row_cell
Cw_rwl15 rwl15 vss 0.5f

* idle rows: 30 read-device sources and wire of the other columns
Cr0  rwl0  vss 12f
Cr1  rwl1  vss 12f
Cr2  rwl2  vss 12f
Cr3  rwl3  vss 12f
Cr4  rwl4  vss 12f
Cr5  rwl5  vss 12f
Cr6  rwl6  vss 12f
Cr7  rwl7  vss 12f
Cr8  rwl8  vss 12f
Cr9  rwl9  vss 12f
Cr10 rwl10 vss 12f
Cr11 rwl11 vss 12f
Cr12 rwl12 vss 12f
Cr13 rwl13 vss 12f
Cr14 rwl14 vss 12f

* write wordlines: 16 access gates and 8 fF of wire
Cwl0  wwl0  vss 28f
Cwl1  wwl1  vss 28f
Cwl2  wwl2  vss 28f
Cwl3  wwl3  vss 28f
Cwl4  wwl4  vss 28f
Cwl5  wwl5  vss 28f
Cwl6  wwl6  vss 28f
Cwl7  wwl7  vss 28f
Cwl8  wwl8  vss 28f
Cwl9  wwl9  vss 28f
Cwl10 wwl10 vss 28f
Cwl11 wwl11 vss 28f
Cwl12 wwl12 vss 28f
Cwl13 wwl13 vss 28f
Cwl14 wwl14 vss 28f
Cwl15 wwl15 vss 28f

* ------------------------------------------------------------------
* Loads of the other 15 columns on rde, sae and wde
* ------------------------------------------------------------------
Xpc1  vdd vdd rde vdd vss rbl_precharge
Xpc2  vdd vdd rde vdd vss rbl_precharge
Xpc3  vdd vdd rde vdd vss rbl_precharge
Xpc4  vdd vdd rde vdd vss rbl_precharge
Xpc5  vdd vdd rde vdd vss rbl_precharge
Xpc6  vdd vdd rde vdd vss rbl_precharge
Xpc7  vdd vdd rde vdd vss rbl_precharge
Xpc8  vdd vdd rde vdd vss rbl_precharge
Xpc9  vdd vdd rde vdd vss rbl_precharge
Xpc10 vdd vdd rde vdd vss rbl_precharge
Xpc11 vdd vdd rde vdd vss rbl_precharge
Xpc12 vdd vdd rde vdd vss rbl_precharge
Xpc13 vdd vdd rde vdd vss rbl_precharge
Xpc14 vdd vdd rde vdd vss rbl_precharge
Xpc15 vdd vdd rde vdd vss rbl_precharge

* dummy sense amps resolve one way, with rblb held low
Xsa1  vdd vss sae sb1  rb1  vdd vss sense_amp
Xsa2  vdd vss sae sb2  rb2  vdd vss sense_amp
Xsa3  vdd vss sae sb3  rb3  vdd vss sense_amp
Xsa4  vdd vss sae sb4  rb4  vdd vss sense_amp
Xsa5  vdd vss sae sb5  rb5  vdd vss sense_amp
Xsa6  vdd vss sae sb6  rb6  vdd vss sense_amp
Xsa7  vdd vss sae sb7  rb7  vdd vss sense_amp
Xsa8  vdd vss sae sb8  rb8  vdd vss sense_amp
Xsa9  vdd vss sae sb9  rb9  vdd vss sense_amp
Xsa10 vdd vss sae sb10 rb10 vdd vss sense_amp
Xsa11 vdd vss sae sb11 rb11 vdd vss sense_amp
Xsa12 vdd vss sae sb12 rb12 vdd vss sense_amp
Xsa13 vdd vss sae sb13 rb13 vdd vss sense_amp
Xsa14 vdd vss sae sb14 rb14 vdd vss sense_amp
Xsa15 vdd vss sae sb15 rb15 vdd vss sense_amp

* write drivers, each write bitline 8 fF of wire and 16 access drains
Xwd0  vss wde wbl0  wblb0  vdd vss write_driver
Xwd1  vss wde wbl1  wblb1  vdd vss write_driver
Xwd2  vss wde wbl2  wblb2  vdd vss write_driver
Xwd3  vss wde wbl3  wblb3  vdd vss write_driver
Xwd4  vss wde wbl4  wblb4  vdd vss write_driver
Xwd5  vss wde wbl5  wblb5  vdd vss write_driver
Xwd6  vss wde wbl6  wblb6  vdd vss write_driver
Xwd7  vss wde wbl7  wblb7  vdd vss write_driver
Xwd8  vss wde wbl8  wblb8  vdd vss write_driver
Xwd9  vss wde wbl9  wblb9  vdd vss write_driver
Xwd10 vss wde wbl10 wblb10 vdd vss write_driver
Xwd11 vss wde wbl11 wblb11 vdd vss write_driver
Xwd12 vss wde wbl12 wblb12 vdd vss write_driver
Xwd13 vss wde wbl13 wblb13 vdd vss write_driver
Xwd14 vss wde wbl14 wblb14 vdd vss write_driver
Xwd15 vss wde wbl15 wblb15 vdd vss write_driver
Cwb0  wbl0  vss 20f
Cwb1  wbl1  vss 20f
Cwb2  wbl2  vss 20f
Cwb3  wbl3  vss 20f
Cwb4  wbl4  vss 20f
Cwb5  wbl5  vss 20f
Cwb6  wbl6  vss 20f
Cwb7  wbl7  vss 20f
Cwb8  wbl8  vss 20f
Cwb9  wbl9  vss 20f
Cwb10 wbl10 vss 20f
Cwb11 wbl11 vss 20f
Cwb12 wbl12 vss 20f
Cwb13 wbl13 vss 20f
Cwb14 wbl14 vss 20f
Cwb15 wbl15 vss 20f

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
Cw_clk  clk  vss 10f
Cw_le   le   vss 15f
Cw_le_b le_b vss 15f
Cw_rde  rde  vss 10f
Cw_sae  sae  vss 10f
Cw_wde  wde  vss 10f
Cw_wle  wle  vss 10f
Cw_p00  p0_0 vss 8f
Cw_p01  p0_1 vss 8f
Cw_p02  p0_2 vss 8f
Cw_p03  p0_3 vss 8f
Cw_p10  p1_0 vss 8f
Cw_p11  p1_1 vss 8f
Cw_p12  p1_2 vss 8f
Cw_p13  p1_3 vss 8f

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
.control
set num_threads=1
set post_ns = _ns
set post_mv = _mv
set worst = 0
set complete = 1
save clk rde sae rbl rblb rwl15 foot wde wle vdd
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = $b2 * 4 + $b1 * 2 + $b0
      set cs = "$&code"

      * code 0 runs through the write as well
      if code = 0
        tran 0.5n 400n
        let level = v(vdd)[0]
        set vdd_v = "$&level"
      else
        let level = $vdd_v * (1 - $b0)
        alter vc0_in dc = $&level
        let level = $vdd_v * (1 - $b1)
        alter vc1_in dc = $&level
        let level = $vdd_v * (1 - $b2)
        alter vc2_in dc = $&level
        tran 0.5n 150n
      end
      let half = 0.5 * $vdd_v

      * crossings are preset, so a missing one is seen
      let t_rde = -1
      let t_sae = -1
      meas tran t_rde when v(rde)=$&half rise=1
      meas tran t_sae when v(sae)=$&half rise=1
      if t_rde > 0 and t_sae > t_rde
        let rbl_at = -1
        let rblb_at = -1
        let rwl_at = -1
        meas tran rbl_at find v(rbl) at=$&t_sae
        meas tran rblb_at find v(rblb) at=$&t_sae
        meas tran rwl_at find v(rwl15) at=$&t_sae
        let delay_ns = (t_sae - t_rde) * 1e9
        let split_mv = (rblb_at - rbl_at) * 1e3
        echo delay_c$cs$post_ns = $&delay_ns
        if rbl_at >= 0 and rblb_at >= 0
          echo split_c$cs$post_mv = $&split_mv
        else
          echo error: no bitline value at sae, code $cs
        end
        let bounce_mv = rwl_at * 1e3
        if rwl_at >= 0 and bounce_mv > $worst
          set worst = "$&bounce_mv"
        end
        if rwl_at < 0
          set complete = 0
        end
      else
        echo error: no rde or sae crossing, code $cs
        set complete = 0
      end

      * write pulse and clock to rde, from the first run
      if code = 0
        let t_clk = -1
        meas tran t_clk when v(clk)=$&half rise=1
        if t_clk > 0 and t_rde > t_clk
          let clk_rde_ns = (t_rde - t_clk) * 1e9
          echo clk_to_rde_ns = $&clk_rde_ns
        end
        let t_wde_r = -1
        let t_wde_f = -1
        let t_wle_r = -1
        let t_wle_f = -1
        meas tran t_wde_r when v(wde)=$&half rise=1
        meas tran t_wde_f when v(wde)=$&half fall=1
        meas tran t_wle_r when v(wle)=$&half rise=1
        meas tran t_wle_f when v(wle)=$&half fall=1
        if t_wde_r > 0 and t_wle_r > 0 and t_wle_f > t_wle_r and t_wde_f > t_wde_r
          let write_pulse_ns = (t_wle_f - t_wle_r) * 1e9
          let lead_ns = (t_wle_r - t_wde_r) * 1e9
          let lag_ns = (t_wde_f - t_wle_f) * 1e9
          let wde_ns = (t_wde_f - t_wde_r) * 1e9
          echo write_pulse_ns = $&write_pulse_ns
          echo wde_pulse_ns = $&wde_ns
          echo wle_lead_ns = $&lead_ns
          echo wle_lag_ns = $&lag_ns
          if lead_ns > 0 and lag_ns > 0
            echo wle_nested = 1
          else
            echo wle_nested = 0
          end
        else
          echo error: write pulse crossing missing
          echo wle_nested = 0
        end
      end
    end
  end
end
if $complete = 1
  echo rwl_bounce_mv = $worst
end
.endc

.end
