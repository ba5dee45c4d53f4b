CAM standby bench: analog supply current with the clock stopped low
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/standby_stim.inc

* the detector's inner nodes start at mid-rail, the worst place for a stage left floating
* (the core is simulated extracted, so its nets are flat: xdet_d1 is xdet.d1 of the schematic)
.ic v(xdut.xcore.xdet_d1)={vdd/2} v(xdut.xcore.xdet_x)={vdd/2} v(xdut.xcore.xdet_y)={vdd/2} v(xdut.xcore.xdet_s)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save vdda#branch vibias#branch
* XSPICE parts set trtol to 1, which halves the time step everywhere; the analog circuit needs no such step
set xtrtol=7
run
let ivdda = vdda#branch
let ibias = vibias#branch
wrdata standby.dat ivdda ibias
.endc
.end
