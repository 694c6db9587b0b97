sunretainsram standby: core and controller with a source a group, bypass at the start-up clock, clock stopped
* ----------------------------------------------------------------------------
* standby.sp                  whole macro, bypass, clock stopped
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_full.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include macro_rig.inc
.include standby_stimulus.inc
.end
