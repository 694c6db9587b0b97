column read: one column, write and read of a 1 and a 0, input latch
* ------------------------------------------------------------------
* column_read.sp        one column through write, read and restore
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------
.param tsae  = 1.5n   $ rwl fall to sae rise, at the source pins
.param tend  = 6n     $ sae rise to the end of the read pulse
.param edge  = 0.5n

* ------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------
.include pin_driver.inc

* unselected cell of the column, until sram8t_load is placed
.subckt column_cell_load wwl wbl wblb rwl rbl rblb d db vdd vss
XRDQ  rblb d   rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDQB rbl  db  rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAXQ  wbl  wwl d   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAXQB wblb wwl db  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends column_cell_load

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------
* Stimulus (each pin through a pin_driver, so sources are inverted)
* ------------------------------------------------------------------
* write 0 at 20 ns, read at 150 ns, write 1 at 300 ns, read at 450 ns,
* d leads wde by 50 ns because the d_b inverter is slow at sf 0 C,
* write 0 at 600 ns, read at 750 ns, long discharge from 900 to 1100 ns
Vd_in     d_in     0 pwl(0 {vdd} 250n {vdd} 250.5n 0 550n 0 550.5n {vdd})
Vwde_in   wde_in   0 pwl(0 {vdd} 20n {vdd} 20.5n 0 58n 0 58.5n {vdd}
+                            300n {vdd} 300.5n 0 338n 0 338.5n {vdd}
+                            600n {vdd} 600.5n 0 638n 0 638.5n {vdd})
Vwwl_in   wwl_in   0 pwl(0 {vdd} 24n {vdd} 24.5n 0 54n 0 54.5n {vdd}
+                            304n {vdd} 304.5n 0 334n 0 334.5n {vdd}
+                            604n {vdd} 604.5n 0 634n 0 634.5n {vdd})
Vrde_in   rde_in   0 pwl(0 {vdd}
+ 150n {vdd} {150n+edge} 0 {152n+tsae+tend} 0 {152n+tsae+tend+edge} {vdd}
+ 450n {vdd} {450n+edge} 0 {452n+tsae+tend} 0 {452n+tsae+tend+edge} {vdd}
+ 750n {vdd} {750n+edge} 0 {752n+tsae+tend} 0 {752n+tsae+tend+edge} {vdd}
+ 900n {vdd} {900n+edge} 0 1100n 0 {1100n+edge} {vdd})
Vrwl_in   rwl_in   0 pwl(0 0
+ 152n 0 {152n+edge} {vdd} {152n+tsae+tend} {vdd} {152n+tsae+tend+edge} 0
+ 452n 0 {452n+edge} {vdd} {452n+tsae+tend} {vdd} {452n+tsae+tend+edge} 0
+ 752n 0 {752n+edge} {vdd} {752n+tsae+tend} {vdd} {752n+tsae+tend+edge} 0
+ 902n 0 {902n+edge} {vdd} 1100n {vdd} {1100n+edge} 0)
Vsae_in   sae_in   0 pwl(0 {vdd}
+ {152n+tsae} {vdd} {152n+tsae+edge} 0 {192n+tsae} 0 {192n+tsae+edge} {vdd}
+ {452n+tsae} {vdd} {452n+tsae+edge} 0 {492n+tsae} 0 {492n+tsae+edge} {vdd}
+ {752n+tsae} {vdd} {752n+tsae+edge} 0 {792n+tsae} 0 {792n+tsae+edge} {vdd})

Xdrv_d    d_in    d    vdd vss pin_driver
Xdrv_wde  wde_in  wde  vdd vss pin_driver
Xdrv_wwl  wwl_in  wwl  vdd vss pin_driver
Xdrv_rde  rde_in  rde  vdd vss pin_driver
Xdrv_rwl  rwl_in  rwl  vdd vss pin_driver
Xdrv_sae  sae_in  sae  vdd vss pin_driver

* ------------------------------------------------------------------
* Column
* ------------------------------------------------------------------
Xcell wwl wbl wblb rwl rbl rblb vdd vss sram8t_cell

* rows 1 to 15, checkerboard, idle wordlines
Xload1  vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload2  vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload3  vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload4  vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload5  vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload6  vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload7  vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload8  vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload9  vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload10 vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload11 vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload12 vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload13 vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load
Xload14 vss wbl wblb vdd rbl rblb vdd vss vdd vss column_cell_load
Xload15 vss wbl wblb vdd rbl rblb vss vdd vdd vss column_cell_load

* line wire, 0.5 fF per cell pitch
Crbl  rbl  vss 8f
Crblb rblb vss 8f
Cwbl  wbl  vss 8f
Cwblb wblb vss 8f

Xpre   rbl rblb rde vdd vss rbl_precharge
Xsense rbl rblb sae s_b r_b vdd vss sense_amp
Xout   s_b r_b dout vdd vss dout_latch
Xwrite d wde wbl wblb vdd vss write_driver

* dout load: output buffer, controller register, wire
Xbuf  dout vss vss vdd vdd dout_pin sky130_fd_sc_hd__buf_2
Xreg  vss dout vss vss vdd vdd dout_reg sky130_fd_sc_hd__dfxtp_1
Cdout dout vss 10f

* ------------------------------------------------------------------
* Input latch
* ------------------------------------------------------------------
* sel 0 to 400 ns, then 1; le low (hold) over 200-300 and 680-780 ns
* user  1 over  50-150, 1 over 230-270 (held off), 1 over 450-550 (not selected)
* cal   1 over 500-560, 1 over 620-720 (held through its fall)
Vuser_in  user_in  0 pwl(0 {vdd} 50n {vdd} 50.5n 0 150n 0 150.5n {vdd}
+                            230n {vdd} 230.5n 0 270n 0 270.5n {vdd}
+                            450n {vdd} 450.5n 0 550n 0 550.5n {vdd})
Vcal_in   cal_in   0 pwl(0 {vdd} 500n {vdd} 500.5n 0 560n 0 560.5n {vdd}
+                            620n {vdd} 620.5n 0 720n 0 720.5n {vdd})
Vsel_in   sel_in   0 pwl(0 {vdd} 400n {vdd} 400.5n 0)
Vle_in    le_in    0 pwl(0 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0
+                            680n 0 680.5n {vdd} 780n {vdd} 780.5n 0)
Vle_b_in  le_b_in  0 pwl(0 {vdd} 200n {vdd} 200.5n 0 300n 0 300.5n {vdd}
+                            680n {vdd} 680.5n 0 780n 0 780.5n {vdd})

Xdrv_user user_in user vdd vss pin_driver
Xdrv_cal  cal_in  cal  vdd vss pin_driver
Xdrv_sel  sel_in  sel  vdd vss pin_driver
Xdrv_le   le_in   le   vdd vss pin_driver
Xdrv_le_b le_b_in le_b vdd vss pin_driver

Xlatch user cal sel le le_b q q_b vdd vss input_latch
Cq   q   vss 10f
Cq_b q_b vss 10f

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
.option method=gear
.save v(rbl) v(rblb) v(sae) v(rde) v(rwl) v(s_b) v(r_b) v(dout) v(wbl) v(wblb) v(wde)
+ v(q) v(q_b) v(xcell.q) v(vdd)
.tran 0.05n 1200n 0 0.2n

.control
run
let half = v(vdd)[0] / 2
let rail = v(vdd)[0]

* split at sae, reads at 150, 450 and 750 ns
meas tran t_sae_a when v(sae)=$&half rise=1 td=140n
meas tran t_sae_b when v(sae)=$&half rise=1 td=440n
meas tran t_sae_c when v(sae)=$&half rise=1 td=740n
meas tran rbl_a  find v(rbl)  at=$&t_sae_a
meas tran rblb_a find v(rblb) at=$&t_sae_a
meas tran rbl_b  find v(rbl)  at=$&t_sae_b
meas tran rblb_b find v(rblb) at=$&t_sae_b
meas tran rbl_c  find v(rbl)  at=$&t_sae_c
meas tran rblb_c find v(rblb) at=$&t_sae_c
let split_a = 1000 * (rblb_a - rbl_a)
let split_b = 1000 * (rbl_b - rblb_b)
let split_c = 1000 * (rblb_c - rbl_c)
let split_mv = split_a
if split_b < split_mv
  let split_mv = split_b
end
if split_c < split_mv
  let split_mv = split_c
end

* sense to dout, rising on the read of 1, falling on the last read of 0
meas tran t_dout_b when v(dout)=$&half rise=1 td=440n
meas tran t_dout_c when v(dout)=$&half fall=1 td=740n
let sa_to_dout_ns = 1e9 * (t_dout_b - t_sae_b)
if 1e9 * (t_dout_c - t_sae_c) > sa_to_dout_ns
  let sa_to_dout_ns = 1e9 * (t_dout_c - t_sae_c)
end

* dout after each read
meas tran dout_a find v(dout) at=290n
meas tran dout_b find v(dout) at=590n
meas tran dout_c find v(dout) at=890n
let read_errors = (dout_a gt 0.1 * rail) + (dout_b lt 0.9 * rail) + (dout_c gt 0.1 * rail)

* precharge restore after the long discharge of rbl
meas tran rbl_low find v(rbl) at=1100n
let restored = 0.95 * rail
meas tran t_pre0 when v(rde)=$&half fall=1 td=1090n
meas tran t_pre1 when v(rbl)=$&restored rise=1 td=1090n
let precharge_ns = 1e9 * (t_pre1 - t_pre0)

* write bitline fall to 10 %
let tenth = 0.1 * rail
meas tran t_wde_1 when v(wde)=$&half rise=1 td=290n
meas tran t_wblb_1 when v(wblb)=$&tenth fall=1 td=290n
meas tran t_wde_0 when v(wde)=$&half rise=1 td=590n
meas tran t_wbl_0 when v(wbl)=$&tenth fall=1 td=590n
let wbl_fall_ns = 1e9 * (t_wblb_1 - t_wde_1)
if 1e9 * (t_wbl_0 - t_wde_0) > wbl_fall_ns
  let wbl_fall_ns = 1e9 * (t_wbl_0 - t_wde_0)
end

* input latch: q follows user, holds, follows cal, holds
meas tran q_1  find v(q)   at=120n
meas tran q_2  find v(q)   at=195n
meas tran q_3  find v(q)   at=280n
meas tran q_4  find v(q)   at=495n
meas tran q_5  find v(q)   at=550n
meas tran q_6  find v(q)   at=610n
meas tran q_7  find v(q)   at=770n
meas tran q_8  find v(q)   at=850n
meas tran qb_1 find v(q_b) at=120n
meas tran qb_2 find v(q_b) at=195n
meas tran qb_7 find v(q_b) at=770n
let latch_errors = (q_1 lt 0.9 * rail) + (q_2 gt 0.1 * rail) + (q_3 gt 0.1 * rail)
let latch_errors = latch_errors + (q_4 gt 0.1 * rail) + (q_5 lt 0.9 * rail) + (q_6 gt 0.1 * rail)
let latch_errors = latch_errors + (q_7 lt 0.9 * rail) + (q_8 gt 0.1 * rail)
let latch_errors = latch_errors + (qb_1 gt 0.1 * rail) + (qb_2 lt 0.9 * rail) + (qb_7 gt 0.1 * rail)

print split_a split_b split_c rbl_low
print split_mv sa_to_dout_ns read_errors precharge_ns wbl_fall_ns latch_errors
.endc
.end
