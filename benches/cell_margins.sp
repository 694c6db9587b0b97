cell_margins: noise margins, write trip and restore time of sram8t_cell
* ------------------------------------------------------------------
* cell_margins.sp       bitcell noise margins, write trip, restore
* ------------------------------------------------------------------
*
* hold_snm_mv      largest square in the butterfly of the two half-cell
*                  transfer curves, wwl low, rwl and every bitline at vdd.
*                  Each curve forces one storage node and reads the other.
*                  The square is found along 45 degree lines (Seevinck),
*                  one lobe per stored state, and the smaller lobe counts.
*                  A lobe that has closed gives a figure of zero or less.
* read_snm_mv      the same with rwl at 0 and rbl, rblb at vdd. The read
*                  devices only hang on the storage nodes by their gates,
*                  so this must match hold_snm_mv to a fraction of a mV.
* write_margin_mv  write bitline trip. wwl and the other bitline at vdd,
*                  the bitline of the node holding 1 swept down from vdd;
*                  the bitline voltage at which the cell flips (higher is
*                  better). Both stored states, smaller figure. A sweep
*                  that starts from an upset cell prints no figure, and
*                  one that never flips leaves the measure failed.
* restore_ns       wwl falling (50%) to the rising storage node reaching
*                  0.7 V after a 10 ns write pulse, the later of writing a
*                  1 and a 0. Zero if the node is there before wwl falls.

* ------------------------------------------------------------------
* Supplies and line sources
* ------------------------------------------------------------------
.param state = 1

Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vrwl    rwl     0       {vdd}
Vrbl    rbl     0       {vdd}
Vrblb   rblb    0       {vdd}

* DC sources and the transient drivers reach the write lines through
* resistors that the control block switches between 1 mohm and 1e15 ohm.
Vwwl    swwl    0       0
Vwbl    swbl    0       {vdd}
Vwblb   swblb   0       {vdd}
Rwwl    swwl    wwl     1e-3
Rwbl    swbl    wbl     1e-3
Rwblb   swblb   wblb    1e-3

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
Xcell   wwl wbl wblb rwl rbl rblb vdd vss sram8t_cell

* storage node forcing for the transfer curves
Vfq     fq      0       0
Vfqb    fqb     0       0
Rfq     fq      xcell.q  1e15
Rfqb    fqb     xcell.qb 1e15

* stored state at the first point of every sweep
.nodeset v(xcell.q)={state*vdd} v(xcell.qb)={(1-state)*vdd}

* ------------------------------------------------------------------
* Write drivers for the restore transient
* ------------------------------------------------------------------
* write 1 from 20 ns, write 0 from 320 ns; bitline low 2 ns either side
* of the 10 ns wwl pulse
Vinwwl  inwwl   0       pwl(0 {vdd} 20n {vdd} 21n 0 31n 0 32n {vdd}
+                           320n {vdd} 321n 0 331n 0 332n {vdd})
Vinwblb inwblb  0       pwl(0 0 18n 0 19n {vdd} 34n {vdd} 35n 0)
Vinwbl  inwbl   0       pwl(0 0 318n 0 319n {vdd} 334n {vdd} 335n 0)

* The wwl pull-up is wide because pfet_01v8 carries 70 nA per 0.42 um at
* sf 0 C. This one rises in 2.2 ns (10 to 90%) there and in 0.3 ns at tt.
XDWWLP  dwwl    inwwl   vdd     vdd     sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XDWWLN  dwwl    inwwl   vss     vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWBLP  dwbl    inwbl   vdd     vdd     sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDWBLN  dwbl    inwbl   vss     vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWBLBP dwblb   inwblb  vdd     vdd     sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDWBLBN dwblb   inwblb  vss     vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rtwwl   dwwl    wwl     1e15
Rtwbl   dwbl    wbl     1e15
Rtwblb  dwblb   wblb    1e15

.control
set polydegree = 1
save v(xcell.q) v(xcell.qb) v(wwl) v(wbl) v(wblb) v(vdd)

op
let supply = v(vdd)
let half = supply/2
set vs = "$&supply"
set vhalf = "$&half"

* ------------------------------------------------------------------
* Hold and read noise margins
* ------------------------------------------------------------------
set mode = hold
foreach rwlvolt $vs 0
  alter vrwl dc = $rwlvolt

  * curve A: force q, read qb
  alter rfq = 1e-3
  dc vfq 0 $vs 2m
  let ua = v(xcell.q) - v(xcell.qb)
  let sa = v(xcell.q) + v(xcell.qb)
  setscale ua
  set curvea = $curplot
  alter rfq = 1e15

  * curve B: force qb, read q; swept down so that q - qb rises
  alter rfqb = 1e-3
  dc vfqb $vs 0 -2m
  let ub = v(xcell.q) - v(xcell.qb)
  let sb = v(xcell.q) + v(xcell.qb)
  setscale ub
  alter rfqb = 1e15

  * spacing of the curves along each 45 degree line, one sign per lobe
  let gap = sb - interpolate({$curvea}.sa)
  let snm = 1000*min(vecmax(gap), -vecmin(gap))/2
  echo "{$mode}_snm_mv = $&snm"
  set mode = read
end
alter vrwl dc = $vs

* ------------------------------------------------------------------
* Write trip, q holding 1 then q holding 0
* ------------------------------------------------------------------
alter vwwl dc = $vs
dc vwbl $vs 0 -1m
let held = v(xcell.q) - v(xcell.qb)
let start1 = held[0]
set start1 = "$&start1"
meas dc trip1 find v(wbl) when held=0 fall=1
set trip1 = "$&trip1"

alterparam state = 0
reset
alter vwwl dc = $vs
dc vwblb $vs 0 -1m
let held = v(xcell.qb) - v(xcell.q)
let start0 = held[0]
meas dc trip0 find v(wblb) when held=0 fall=1

let margin = 1000*min($trip1, trip0)
if $start1 > $vhalf
  if start0 > $vhalf
    echo "write_margin_mv = $&margin"
  end
end

* ------------------------------------------------------------------
* Restore after a write pulse
* ------------------------------------------------------------------
alter vwwl dc = 0
alter rwwl = 1e15
alter rwbl = 1e15
alter rwblb = 1e15
alter rtwwl = 1e-3
alter rtwbl = 1e-3
alter rtwblb = 1e-3
tran 0.1n 620n

* last upward crossing in each window, checked at the window's end
meas tran fall1 when v(wwl)=$vhalf fall=1
meas tran rise1 when v(xcell.q)=0.7 rise=last from=20n to=319n
meas tran late1 find v(xcell.q) at=319n
meas tran fall0 when v(wwl)=$vhalf fall=2
meas tran rise0 when v(xcell.qb)=0.7 rise=last from=320n to=619n
meas tran late0 find v(xcell.qb) at=619n

let restore = 1e9*max(max(rise1 - fall1, rise0 - fall0), 0)
if late1 > 0.7
  if late0 > 0.7
    echo "restore_ns = $&restore"
  end
end
.endc
.end
