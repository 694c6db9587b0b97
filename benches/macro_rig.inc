* ----------------------------------------------------------------------------
* macro_rig.inc                whole macro with its pin drivers
* ----------------------------------------------------------------------------

* macro supply alone is measured; the pin drivers and loads have their own
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

xdrv_clk clk_in clk vbench 0 pin_driver
xdrv_rst rst_in rst_n vbench 0 pin_driver
xdrv_bypass bypass_in cal_bypass vbench 0 pin_driver
xdrv_code0 code_in0_in code_in0 vbench 0 pin_driver
xdrv_code1 code_in1_in code_in1 vbench 0 pin_driver
xdrv_code2 code_in2_in code_in2 vbench 0 pin_driver
xdrv_ce ce_in ce vbench 0 pin_driver
xdrv_we we_in we vbench 0 pin_driver
xdrv_a0 a0_in a0 vbench 0 pin_driver
xdrv_a1 a1_in a1 vbench 0 pin_driver
xdrv_a2 a2_in a2 vbench 0 pin_driver
xdrv_a3 a3_in a3 vbench 0 pin_driver
xdrv_din0 din0_in din0 vbench 0 pin_driver
xdrv_din1 din1_in din1 vbench 0 pin_driver
xdrv_din2 din2_in din2 vbench 0 pin_driver
xdrv_din3 din3_in din3 vbench 0 pin_driver
xdrv_din4 din4_in din4 vbench 0 pin_driver
xdrv_din5 din5_in din5 vbench 0 pin_driver
xdrv_din6 din6_in din6 vbench 0 pin_driver
xdrv_din7 din7_in din7 vbench 0 pin_driver
xdrv_din8 din8_in din8 vbench 0 pin_driver
xdrv_din9 din9_in din9 vbench 0 pin_driver
xdrv_din10 din10_in din10 vbench 0 pin_driver
xdrv_din11 din11_in din11 vbench 0 pin_driver
xdrv_din12 din12_in din12 vbench 0 pin_driver
xdrv_din13 din13_in din13 vbench 0 pin_driver
xdrv_din14 din14_in din14 vbench 0 pin_driver
xdrv_din15 din15_in din15 vbench 0 pin_driver

xmacro clk rst_n ce we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ cal_bypass code_in0 code_in1 code_in2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready cal_fail code0 code1 code2 vdd 0 sunretainsram

* dout loads: one kit buffer input each
xload0 dout0 0 0 vbench vbench dl0 sky130_fd_sc_hd__buf_2
xload1 dout1 0 0 vbench vbench dl1 sky130_fd_sc_hd__buf_2
xload2 dout2 0 0 vbench vbench dl2 sky130_fd_sc_hd__buf_2
xload3 dout3 0 0 vbench vbench dl3 sky130_fd_sc_hd__buf_2
xload4 dout4 0 0 vbench vbench dl4 sky130_fd_sc_hd__buf_2
xload5 dout5 0 0 vbench vbench dl5 sky130_fd_sc_hd__buf_2
xload6 dout6 0 0 vbench vbench dl6 sky130_fd_sc_hd__buf_2
xload7 dout7 0 0 vbench vbench dl7 sky130_fd_sc_hd__buf_2
xload8 dout8 0 0 vbench vbench dl8 sky130_fd_sc_hd__buf_2
xload9 dout9 0 0 vbench vbench dl9 sky130_fd_sc_hd__buf_2
xload10 dout10 0 0 vbench vbench dl10 sky130_fd_sc_hd__buf_2
xload11 dout11 0 0 vbench vbench dl11 sky130_fd_sc_hd__buf_2
xload12 dout12 0 0 vbench vbench dl12 sky130_fd_sc_hd__buf_2
xload13 dout13 0 0 vbench vbench dl13 sky130_fd_sc_hd__buf_2
xload14 dout14 0 0 vbench vbench dl14 sky130_fd_sc_hd__buf_2
xload15 dout15 0 0 vbench vbench dl15 sky130_fd_sc_hd__buf_2
xload_ready ready 0 0 vbench vbench rl sky130_fd_sc_hd__buf_2

.save v(clk) v(ready) i(vvdd)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
