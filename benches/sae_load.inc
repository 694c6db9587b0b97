* ----------------------------------------------------------------------------
* sae_load.inc                 sense enable load of 15 columns
* ----------------------------------------------------------------------------
* The gates that SAE drives in each other column: the sense amp's tail and
* its four reset pfets.
.subckt sae_load sae vdd vss
XT1  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT2  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT3  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT4  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT5  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT6  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT7  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT8  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT9  vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT10 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT11 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT12 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT13 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT14 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XT15 vss sae vss vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
* reset pfets, 2.84 um a column, as one gate a column
XR1  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR2  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR3  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR4  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR5  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR6  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR7  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR8  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR9  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR10 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR11 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR12 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR13 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR14 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
XR15 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 ad=0.824 as=0.824 pd=6.26 ps=6.26
.ends sae_load
