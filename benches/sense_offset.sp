sunretainsram sense_offset: StrongARM input offset and resolution time with its output latch
* ----------------------------------------------------------------------------
* sense_offset.sp              sense amp offset search and resolution
* ----------------------------------------------------------------------------
.include pin_driver.inc
.include sae_load.inc

* rbl minus rblb, set by the search
.param dv=0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Read bitlines
* ----------------------------------------------------------------------------
* At sense enable one line is still at VDD and the other has fallen by the
* split, so the common mode sits 20 mV below VDD. Each line is its 25 fF
* held through 200 kohm (5 ns), so the kickback at SAE moves it as it moves
* a floating bitline.
vrbl   rbl_set  0 {vdd-0.02+dv/2}
vrblb  rblb_set 0 {vdd-0.02-dv/2}
rrbl   rbl_set  rbl  200k
rrblb  rblb_set rblb 200k
crbl   rbl      0    25f
crblb  rblb     0    25f

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------
* SAE comes from the delay chain's own driver at code 0, started by rde
* through the replica row, and carries the sense enable load of the other
* 15 columns and its wire, as in the macro.
vrde   rde_in   0 pwl(0 {vdd} 1n {vdd} 1.5n 0)
xrde   rde_in   rde vbench 0 pin_driver
xreplica rde rrwl vdd 0 replica_row
xdelay rrwl rde 0 0 0 x sae vdd 0 delay_chain
cx     x        0    5f
csae   sae      0    10f
xsae_load sae vdd 0 sae_load

* ----------------------------------------------------------------------------
* Sense amp and output latch
* ----------------------------------------------------------------------------
xsense rbl rblb sae s_b r_b vdd 0 sense_amp
xlatch s_b r_b dout vdd 0 dout_latch
cdout  dout     0    10f
xload  dout     vbench 0 dout_load

.save v(sae) v(s_b) v(r_b) v(dout) v(vdd)

* ----------------------------------------------------------------------------
* Offset search and resolution
* ----------------------------------------------------------------------------
* One run is one mismatch sample, kept across alterparam and reset. A
* decision is read at 30 ns, at least 10 ns after SAE at every corner: s_b below r_b reads rbl as the higher
* line. A figure that can't be found is printed as 1000, which fails.
.control
set noaskquit

* Vectors live in the plot of one transient, so the search keeps its state
* in variables.
set lo = -0.06
set hi = 0.06
set sample = 30e-9

* bracket
alterparam dv = $lo
reset
tran 20p 32n
meas tran sb find v(s_b) at=$sample
meas tran rb find v(r_b) at=$sample
let one = sb lt rb
set low_one = "$&one"
alterparam dv = $hi
reset
tran 20p 32n
meas tran sb find v(s_b) at=$sample
meas tran rb find v(r_b) at=$sample
let one = sb lt rb
set high_one = "$&one"

* binary search, 0.23 mV after 9 steps
repeat 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 20p 32n
  meas tran sb find v(s_b) at=$sample
  meas tran rb find v(r_b) at=$sample
  if sb < rb
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let offset = 1000*($lo + $hi)/2
set offset = "$&offset"
if $low_one | ($high_one = 0)
  set offset = 1000
end

* resolution with 40 mV either way
let half = v(vdd)[0]/2
set half = "$&half"
alterparam dv = 0.04
reset
tran 20p 32n
let t_one = 1
meas tran t_one trig v(sae) val=$half rise=1 targ v(s_b) val=$half fall=1
set one = "$&t_one"
alterparam dv = -0.04
reset
tran 20p 32n
let t_zero = 1
meas tran t_zero trig v(sae) val=$half rise=1 targ v(r_b) val=$half fall=1

let offset_mv = $offset
let one_ns = 1e9*$one
let zero_ns = 1e9*t_zero
let resolve_ns = one_ns
if zero_ns > one_ns
  let resolve_ns = zero_ns
end
print offset_mv
print one_ns
print zero_ns
print resolve_ns
.endc

.end
