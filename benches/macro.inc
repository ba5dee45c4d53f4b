* every block of the macro, and the controller's co-simulation wrapper
.include spice/cam_cell.spice
.include spice/cam_row.spice
.include spice/cam_array.spice
.include spice/replica_row.spice
.include spice/row_source.spice
.include spice/replica_source.spice
.include spice/bias_gen.spice
.include spice/trip_detector.spice
.include spice/sense_latch.spice
.include spice/sense_status.spice
.include spice/sl_driver.spice
.include spice/bl_driver.spice
.include spice/wl_driver.spice
.include spice/ctl_driver.spice
.include spice/cam_core.spice
.include spice/cam_analog.spice
.include spice/cam_ctrl_cosim.spice
