* ------------------------------------------------------------------
* rwl_footer.sp         read current cut and shared footer
* ------------------------------------------------------------------
.subckt rwl_footer foot x rde vss

* cut
* The timing node x is this gate, so its fall ends the read current with
* no edge in between.
XMN1  foot   x      mid    vss  sky130_fd_pr__nfet_01v8_lvt w=16.00 l=0.15 ad=4.640  as=4.640  pd=32.58  ps=32.58 $ wide, so the row stays low until x has fallen well below vdd at ss 0 C

* footer
XMN2  mid    rde    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=16.00 l=0.15 ad=4.640  as=4.640  pd=32.58  ps=32.58
.ends rwl_footer
