sunretainsram supply: core and controller with a source a group, bypass at the start-up clock, reads at 5 MHz
* ----------------------------------------------------------------------------
* supply.sp                   whole macro, bypass at the start-up clock, reads at 5 MHz
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_full.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include macro_rig.inc
.include supply_stimulus.inc
.end
