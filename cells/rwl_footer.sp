* ------------------------------------------------------------------
* rwl_footer.sp         shared read wordline footer
* ------------------------------------------------------------------
.subckt rwl_footer foot rde vss

XMN1  foot   rde    vss    vss  sky130_fd_pr__nfet_01v8 w=64.00 l=0.15 ad=18.560 as=18.560 pd=128.58 ps=128.58 $ 110 ohm at tt, half the row pull-down
.ends rwl_footer
