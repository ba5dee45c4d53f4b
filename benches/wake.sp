CAM wake bench: searches after a stop in which the bench gated its IBIAS source off
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/wake_stim.inc

.control
set wr_singlescale
set wr_vecnames
save v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7)
+ v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15)
+ v(ADDR0) v(ADDR1) v(ADDR2) v(ADDR3) v(HIT) v(FORCED) v(IBIAS) v(xdut.vbp)
* XSPICE parts set trtol to 1, which halves the time step everywhere; the analog circuit needs no such step
set xtrtol=7
run
let match0 = v(MATCH0)
let match1 = v(MATCH1)
let match2 = v(MATCH2)
let match3 = v(MATCH3)
let match4 = v(MATCH4)
let match5 = v(MATCH5)
let match6 = v(MATCH6)
let match7 = v(MATCH7)
let match8 = v(MATCH8)
let match9 = v(MATCH9)
let match10 = v(MATCH10)
let match11 = v(MATCH11)
let match12 = v(MATCH12)
let match13 = v(MATCH13)
let match14 = v(MATCH14)
let match15 = v(MATCH15)
let addr0 = v(ADDR0)
let addr1 = v(ADDR1)
let addr2 = v(ADDR2)
let addr3 = v(ADDR3)
let hit = v(HIT)
let forced = v(FORCED)
let ibias_pin = v(IBIAS)
let vbp = v(xdut.vbp)
wrdata wake.dat match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 addr0 addr1 addr2 addr3 hit forced ibias_pin vbp
.endc
.end
