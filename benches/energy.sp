CAM energy bench: analog supply energy per search at 50 MHz, seeded random keys, preloaded cells
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/energy_stim.inc

.control
set wr_singlescale
set wr_vecnames
save vdda#branch
* XSPICE parts set trtol to 1, which halves the time step everywhere; the analog circuit needs no such step
set xtrtol=7
run
let ivdda = vdda#branch
wrdata energy.dat ivdda
.endc
.end
