* ------------------------------------------------------------------
* read_timing.sp        read enable for the clk high time
* ------------------------------------------------------------------
.subckt read_timing clk ce we rde vdd vss

* read command
* ce and we are latched before clk rises, so these edges are static.
XMP1  we_b   we     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN1  we_b   we     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMP2  rd_b   ce     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMP3  rd_b   we_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN2  rd_b   ce     r1     vss  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMN3  r1     we_b   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26
XMP4  rd     rd_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN4  rd     rd_b   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58

* rde_b = nand(clk, rd)
* The read ends at clk falling. Every column's sense amp has decided by
* then, because the clk high time is at least the decision time, so
* precharge and sense amp reset never start before the slowest column.
XMP10A rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58 $ three fingers end the read at clk falling
XMP10B rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP10C rde_b clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP11 rde_b  rd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.00  l=0.15 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN11 rde_b  clk    n2     vss  sky130_fd_pr__nfet_01v8_lvt w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58 $ 35 fF of rde_b in 1 ns at ss 0 C
XMN13 n2     rd     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4.00  l=0.15 ad=1.160  as=1.160  pd=8.58  ps=8.58

* rde driver
* Four lvt fingers of L 0.5 raise 200 fF of rde (footers, precharge, x
* precharge, row restores) in about 4 ns at ss 0 C. L 0.5 keeps their
* standby leakage near 22 nA per um at ff 70 C, where L 0.35 leaks 133.
XMP20 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00  l=0.50 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP21 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00  l=0.50 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP22 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00  l=0.50 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMP23 rde    rde_b  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00  l=0.50 ad=0.290  as=0.290  pd=2.58  ps=2.58
XMN20 rde    rde_b  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6.00  l=0.15 ad=1.740  as=1.740  pd=12.58 ps=12.58
.ends read_timing
