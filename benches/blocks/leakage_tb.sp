Standby leakage of a cell and of each driver, one at a time
.include spice/cam_cell.spice
.include spice/sl_driver.spice
.include spice/bl_driver.spice
.include spice/wl_driver.spice
.include spice/ctl_driver.spice
.include spice/sense_latch.spice
.include spice/row_source.spice
VCELL vc 0 {vdd}
VZ z 0 0
VH h 0 {vdd}
XC z h z h z ml vc 0 cam_cell
VML ml 0 0
.ic v(xc.d)=0 v(xc.db)={vdd}
VSL vs 0 {vdd}
XS z a1 b1 vs 0 sl_driver
VBL vb 0 {vdd}
XB z a2 b2 vb 0 bl_driver
VWL vw 0 {vdd}
XW h a3 vw 0 wl_driver
VCT vt 0 {vdd}
XT z a4 vt 0 ctl_driver
XT2 h a5 vt 0 ctl_driver
.tran 1n 20n uic
.control
run
meas tran i_cell avg i(vcell) from=10n to=20n
meas tran i_sl avg i(vsl) from=10n to=20n
meas tran i_bl avg i(vbl) from=10n to=20n
meas tran i_wl avg i(vwl) from=10n to=20n
meas tran i_ctl2 avg i(vct) from=10n to=20n
.endc
.end
