# ----------------------------------------------------------------------------
# synth.tcl                    controller onto sky130_fd_sc_hd for ngspice
# ----------------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/sunretainsram_ctrl.sv
synth -top sunretainsram_ctrl -flatten

# lpflow cells are isolation and level-shift cells, not plain logic
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# The gated clock and the released reset each reach every flop. At 0.8 V the
# hvt pull-up of one small gate can't swing 58 pins within a clock phase, so
# each net gets a clkbuf_16. clkbufmap finds the pins by their clkbuf_sink
# attribute, which the Liberty cells lack, so the flops' cells are read back
# and marked first.
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:CLK_N \
    =sky130_fd_sc_hd__df*/w:RESET_B =sky130_fd_sc_hd__df*/w:SET_B
clkbufmap -buf sky130_fd_sc_hd__clkbuf_16 X:A w:gclk w:run_n

# ports that carry one net get a buffer each
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/sunretainsram_ctrl.v
write_json $out/sunretainsram_ctrl.json
