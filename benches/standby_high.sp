sunretainsram standby with every pin high: bypass at code 7 at the start-up clock, dout 0x0000, clock stopped low
* ----------------------------------------------------------------------------
* standby_high.sp             whole macro, every pin high, clock stopped
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_full.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include macro_rig.inc
.include standby_high_stimulus.inc
.end
