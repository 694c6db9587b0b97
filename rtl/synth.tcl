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
# ports that carry one net get a buffer each
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/sunretainsram_ctrl.v
write_json $out/sunretainsram_ctrl.json
