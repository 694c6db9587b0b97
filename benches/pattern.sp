sunretainsram pattern: calibration at the start-up clock, checkerboard, inverse and next-cycle reads at 5 MHz, reduced array
* ----------------------------------------------------------------------------
* pattern.sp                   reduced array with the controller in d_cosim
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_reduced.sp
.include pin_driver.inc
.include pattern_rig.inc
.include pattern_stimulus.inc

.model wrap d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_reduced.vvp"]
.end
