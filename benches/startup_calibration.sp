sunretainsram startup_calibration: macro top with its kit-cell controller, calibration at the start-up clock, user accesses at 5 MHz
* ----------------------------------------------------------------------------
* startup_calibration.sp       macro top, calibration start, reduced array
* ----------------------------------------------------------------------------
.include ../cells/sunretainsram.sp
.include ../cells/sunretainsram_core.sp
.include ../cells/sram_column.sp
.include ../cells/array_reduced.sp
.include $ROOT/build/ctrl/sunretainsram_ctrl.spice
.include pin_driver.inc
.include startup_rig.inc
.include startup_calibration_stimulus.inc

* the controller's RTL, compiled by make into the build folder
.model twin d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/startup_twin.vvp"]
.end
