# ----------------------------------------------------------------------------
# synth.tcl                    controller onto sky130_fd_sc_hd for ngspice
# ----------------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/sunretainsram_ctrl.sv
synth -top sunretainsram_ctrl -flatten

# lpflow cells are isolation and level-shift cells, not plain logic. The
# kit's falling-edge flops are not used: a lone dfrtn_1 toggle flop on a
# 250 kHz clock never captured at sf 0 C and 0.8 V, where dfrtp_1 toggled, so
# the registers of the falling edge are dfrtp_1 on the inverted gated clock.
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *dfrtn* -dont_use *dfbbn*
opt_merge

# The gated clock, its inverse and the released reset each reach many
# flops. At 0.8 V the hvt pull-up of one small gate can't swing their pins
# within a clock phase, so each net gets a clkbuf_16. clkbufmap finds the
# pins by their clkbuf_sink attribute, which the Liberty cells lack, so the
# flops' cells are read back and marked first. The inverted gated clock is
# the output of the one inverter whose input is gclk, so its buffer goes in
# before abc maps that inverter. The reset's goes in after abc, as before:
# a run with it before abc left run_n without a buffer (not traced).
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:CLK_N \
    =sky130_fd_sc_hd__df*/w:RESET_B =sky130_fd_sc_hd__df*/w:SET_B
clkbufmap -buf sky130_fd_sc_hd__clkbuf_16 X:A w:gclk \
    w:gclk %co1:+\$_NOT_\[A\] %co1:+\$_NOT_\[Y\] w:* %i w:gclk %d

abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
clkbufmap -buf sky130_fd_sc_hd__clkbuf_16 X:A w:run_n

# ports that carry one net get a buffer each
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/sunretainsram_ctrl.v
write_json $out/sunretainsram_ctrl.json
