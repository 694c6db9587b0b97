sunretainsram full_array: calibration at the start-up clock, checkerboard and its inverse at 5 MHz, all 256 cells
* ----------------------------------------------------------------------------
* full_array.sp                whole array with the controller in d_cosim
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_full.sp
.include pin_driver.inc
.include pattern_rig.inc
.include full_array_stimulus.inc

.model wrap d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_full.vvp"]
.end
