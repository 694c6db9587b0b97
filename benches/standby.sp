sunretainsram standby: whole macro as transistors, controller as kit cells, bypass
* ----------------------------------------------------------------------------
* standby.sp                  whole macro, bypass, clock stopped
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram.sp
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_full.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include macro_rig.inc
.include standby_stimulus.inc
.end
