sunretainsram startup_bypass: macro top with its kit-cell controller, bypass at the start-up clock, user accesses at 5 MHz
* ----------------------------------------------------------------------------
* startup_bypass.sp            macro top, bypass start, reduced array
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram.sp
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_reduced.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include startup_rig.inc
.include startup_bypass_stimulus.inc
.end
