* ----------------------------------------------------------------------------
* pattern_rig.inc              macro core, pin drivers and co-simulation
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
xdrv_clk clk_in clk vbench 0 pin_driver
xdrv_rst rst_in rst_n vbench 0 pin_driver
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

* ----------------------------------------------------------------------------
* Macro core
* ----------------------------------------------------------------------------
xcore clk ce we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ cal_sel cal_ce cal_we cal_a0 cal_a1 cal_a2 cal_a3
+ cal_din0 cal_din1 cal_din2 cal_din3 cal_din4 cal_din5 cal_din6 cal_din7
+ cal_din8 cal_din9 cal_din10 cal_din11 cal_din12 cal_din13 cal_din14 cal_din15
+ code0 code1 code2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 sunretainsram_core

* dout loads: one kit buffer input each
xload0 dout0 vbench 0 dout_load
xload1 dout1 vbench 0 dout_load
xload2 dout2 vbench 0 dout_load
xload3 dout3 vbench 0 dout_load
xload4 dout4 vbench 0 dout_load
xload5 dout5 vbench 0 dout_load
xload6 dout6 vbench 0 dout_load
xload7 dout7 vbench 0 dout_load
xload8 dout8 vbench 0 dout_load
xload9 dout9 vbench 0 dout_load
xload10 dout10 vbench 0 dout_load
xload11 dout11 vbench 0 dout_load
xload12 dout12 vbench 0 dout_load
xload13 dout13 vbench 0 dout_load
xload14 dout14 vbench 0 dout_load
xload15 dout15 vbench 0 dout_load

* ----------------------------------------------------------------------------
* Controller in co-simulation
* ----------------------------------------------------------------------------
* Buses are listed most significant bit first, as d_cosim orders them.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_pin dac_bridge out_low={vdd} out_high=0 t_rise=1n t_fall=1n

aclk_in [clk rst_n ce we a3 a2 a1 a0] [clk_d rst_d ce_d we_d a3_d a2_d a1_d a0_d] to_logic
adin_in [din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d] to_logic
adout_in [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_logic

acontroller [clk_d rst_d ce_d we_d a3_d a2_d a1_d a0_d
+ din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [ready_d cal_fail_d code2_d code1_d code0_d sel_d ce_cal_d we_cal_d ca3_d ca2_d ca1_d ca0_d
+ cd15_d cd14_d cd13_d cd12_d cd11_d cd10_d cd9_d cd8_d cd7_d cd6_d cd5_d cd4_d cd3_d cd2_d cd1_d cd0_d
+ err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d
+ chk7_d chk6_d chk5_d chk4_d chk3_d chk2_d chk1_d chk0_d
+ early7_d early6_d early5_d early4_d early3_d early2_d early1_d early0_d] wrap

aflags [ready_d cal_fail_d] [ready cal_fail] to_volts
aout [code2_d code1_d code0_d sel_d ce_cal_d we_cal_d ca3_d ca2_d ca1_d ca0_d
+ cd15_d cd14_d cd13_d cd12_d cd11_d cd10_d cd9_d cd8_d cd7_d cd6_d cd5_d cd4_d cd3_d cd2_d cd1_d cd0_d]
+ [c2_b c1_b c0_b sel_b ce_b we_b ca3_b ca2_b ca1_b ca0_b
+ cd15_b cd14_b cd13_b cd12_b cd11_b cd10_b cd9_b cd8_b cd7_b cd6_b cd5_b cd4_b cd3_b cd2_b cd1_b cd0_b] to_pin
ascore [err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d
+ chk7_d chk6_d chk5_d chk4_d chk3_d chk2_d chk1_d chk0_d
+ early7_d early6_d early5_d early4_d early3_d early2_d early1_d early0_d]
+ [err7 err6 err5 err4 err3 err2 err1 err0 chk7 chk6 chk5 chk4 chk3 chk2 chk1 chk0
+ early7 early6 early5 early4 early3 early2 early1 early0] to_volts

* Controller outputs reach the core through pin drivers from the macro
* supply, so their bridges are inverted. ready and cal_fail feed only the
* measures.
xctl_c0 c0_b code0 vdd 0 pin_driver
xctl_c1 c1_b code1 vdd 0 pin_driver
xctl_c2 c2_b code2 vdd 0 pin_driver
xctl_sel sel_b cal_sel vdd 0 pin_driver
xctl_ce ce_b cal_ce vdd 0 pin_driver
xctl_we we_b cal_we vdd 0 pin_driver
xctl_ca0 ca0_b cal_a0 vdd 0 pin_driver
xctl_ca1 ca1_b cal_a1 vdd 0 pin_driver
xctl_ca2 ca2_b cal_a2 vdd 0 pin_driver
xctl_ca3 ca3_b cal_a3 vdd 0 pin_driver
xctl_cd0 cd0_b cal_din0 vdd 0 pin_driver
xctl_cd1 cd1_b cal_din1 vdd 0 pin_driver
xctl_cd2 cd2_b cal_din2 vdd 0 pin_driver
xctl_cd3 cd3_b cal_din3 vdd 0 pin_driver
xctl_cd4 cd4_b cal_din4 vdd 0 pin_driver
xctl_cd5 cd5_b cal_din5 vdd 0 pin_driver
xctl_cd6 cd6_b cal_din6 vdd 0 pin_driver
xctl_cd7 cd7_b cal_din7 vdd 0 pin_driver
xctl_cd8 cd8_b cal_din8 vdd 0 pin_driver
xctl_cd9 cd9_b cal_din9 vdd 0 pin_driver
xctl_cd10 cd10_b cal_din10 vdd 0 pin_driver
xctl_cd11 cd11_b cal_din11 vdd 0 pin_driver
xctl_cd12 cd12_b cal_din12 vdd 0 pin_driver
xctl_cd13 cd13_b cal_din13 vdd 0 pin_driver
xctl_cd14 cd14_b cal_din14 vdd 0 pin_driver
xctl_cd15 cd15_b cal_din15 vdd 0 pin_driver

.save v(clk) v(a0) v(a1) v(xcore.sae)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xcore.rbl0) v(xcore.rbl1) v(xcore.rbl2) v(xcore.rbl3) v(xcore.rbl4) v(xcore.rbl5) v(xcore.rbl6) v(xcore.rbl7)
.save v(xcore.rbl8) v(xcore.rbl9) v(xcore.rbl10) v(xcore.rbl11) v(xcore.rbl12) v(xcore.rbl13) v(xcore.rbl14) v(xcore.rbl15)
.save v(xcore.rblb0) v(xcore.rblb1) v(xcore.rblb2) v(xcore.rblb3) v(xcore.rblb4) v(xcore.rblb5) v(xcore.rblb6) v(xcore.rblb7)
.save v(xcore.rblb8) v(xcore.rblb9) v(xcore.rblb10) v(xcore.rblb11) v(xcore.rblb12) v(xcore.rblb13) v(xcore.rblb14) v(xcore.rblb15)
.save v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.save v(chk0) v(chk1) v(chk2) v(chk3) v(chk4) v(chk5) v(chk6) v(chk7)
.save v(early0) v(early1) v(early2) v(early3) v(early4) v(early5) v(early6) v(early7)
.save v(ready) v(cal_fail) v(code0) v(code1) v(code2)
