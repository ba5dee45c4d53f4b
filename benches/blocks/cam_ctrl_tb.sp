CAM controller through d_cosim against analog stand-ins

.include spice/cam_ctrl_cosim.spice

* The model line sits in the deck, not in the included file, because tools/spice_run replaces $ROOT in the deck only.
* ngspice lowers the case of this path; signoff and tools/spice_run hand it a lower-case link to the project.
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.csparam vddd={vddd}

Vddd vddd 0 {vddd}

* clock, first rising edge at 10 ns
Vclk clk_src 0 PULSE(0 {vddd} 10n 0.1n 0.1n 9.9n 20n)

* writes of row 5 (0x00FF) and row 6 (0xFF00), inputs change at the falling edges
Vwe we_src 0 PWL(0 0 20n 0 20.1n {vddd} 60n {vddd} 60.1n 0)
Vaddr0 waddr0_src 0 PWL(0 0 20n 0 20.1n {vddd} 40n {vddd} 40.1n 0)
Vaddr1 waddr1_src 0 PWL(0 0 40n 0 40.1n {vddd})
Vaddr2 waddr2_src 0 PWL(0 0 20n 0 20.1n {vddd})
Vlow wlow_src 0 PWL(0 0 20n 0 20.1n {vddd} 40n {vddd} 40.1n 0)
Vhigh whigh_src 0 PWL(0 0 40n 0 40.1n {vddd})

* The flags are latched 3 ns after each falling edge and the status holds until the next one.
* The search from 40 ns latches nothing by 50 ns, and the detector's forced sense latches it at 51 ns.
Vdone done_src 0 PWL(0 {vddd} 20.3n {vddd} 20.4n 0 23n 0 23.1n {vddd} 40.3n {vddd} 40.4n 0
+ 51n 0 51.1n {vddd} 60.3n {vddd} 60.4n 0 63n 0 63.1n {vddd} 80.3n {vddd} 80.4n 0 83n 0 83.1n {vddd}
+ 100.3n {vddd} 100.4n 0 103n 0 103.1n {vddd})

* flags of rows 3 and 9 from the first search, row 12 from the forced sense
Vmatch39 match39_src 0 PWL(0 0 25n 0 25.1n {vddd} 45n {vddd} 45.1n 0)
Vmatch12 match12_src 0 PWL(0 0 52n 0 52.1n {vddd} 85n {vddd} 85.1n 0)
Vzero zero_src 0 0

* source resistance and pin load of every input
Rs_clk clk_src clk 1k
Cp_clk clk 0 2f
Rs_we we_src we 1k
Cp_we we 0 2f
Rs_waddr0 waddr0_src waddr0 1k
Cp_waddr0 waddr0 0 2f
Rs_waddr1 waddr1_src waddr1 1k
Cp_waddr1 waddr1 0 2f
Rs_waddr2 waddr2_src waddr2 1k
Cp_waddr2 waddr2 0 2f
Rs_waddr3 zero_src waddr3 1k
Cp_waddr3 waddr3 0 2f
Rs_wdata0 wlow_src wdata0 1k
Cp_wdata0 wdata0 0 2f
Rs_wdata1 wlow_src wdata1 1k
Cp_wdata1 wdata1 0 2f
Rs_wdata2 wlow_src wdata2 1k
Cp_wdata2 wdata2 0 2f
Rs_wdata3 wlow_src wdata3 1k
Cp_wdata3 wdata3 0 2f
Rs_wdata4 wlow_src wdata4 1k
Cp_wdata4 wdata4 0 2f
Rs_wdata5 wlow_src wdata5 1k
Cp_wdata5 wdata5 0 2f
Rs_wdata6 wlow_src wdata6 1k
Cp_wdata6 wdata6 0 2f
Rs_wdata7 wlow_src wdata7 1k
Cp_wdata7 wdata7 0 2f
Rs_wdata8 whigh_src wdata8 1k
Cp_wdata8 wdata8 0 2f
Rs_wdata9 whigh_src wdata9 1k
Cp_wdata9 wdata9 0 2f
Rs_wdata10 whigh_src wdata10 1k
Cp_wdata10 wdata10 0 2f
Rs_wdata11 whigh_src wdata11 1k
Cp_wdata11 wdata11 0 2f
Rs_wdata12 whigh_src wdata12 1k
Cp_wdata12 wdata12 0 2f
Rs_wdata13 whigh_src wdata13 1k
Cp_wdata13 wdata13 0 2f
Rs_wdata14 whigh_src wdata14 1k
Cp_wdata14 wdata14 0 2f
Rs_wdata15 whigh_src wdata15 1k
Cp_wdata15 wdata15 0 2f
Rs_match0 zero_src match0 1k
Cp_match0 match0 0 2f
Rs_match1 zero_src match1 1k
Cp_match1 match1 0 2f
Rs_match2 zero_src match2 1k
Cp_match2 match2 0 2f
Rs_match3 match39_src match3 1k
Cp_match3 match3 0 2f
Rs_match4 zero_src match4 1k
Cp_match4 match4 0 2f
Rs_match5 zero_src match5 1k
Cp_match5 match5 0 2f
Rs_match6 zero_src match6 1k
Cp_match6 match6 0 2f
Rs_match7 zero_src match7 1k
Cp_match7 match7 0 2f
Rs_match8 zero_src match8 1k
Cp_match8 match8 0 2f
Rs_match9 match39_src match9 1k
Cp_match9 match9 0 2f
Rs_match10 zero_src match10 1k
Cp_match10 match10 0 2f
Rs_match11 zero_src match11 1k
Cp_match11 match11 0 2f
Rs_match12 match12_src match12 1k
Cp_match12 match12 0 2f
Rs_match13 zero_src match13 1k
Cp_match13 match13 0 2f
Rs_match14 zero_src match14 1k
Cp_match14 match14 0 2f
Rs_match15 zero_src match15 1k
Cp_match15 match15 0 2f
Rs_done done_src done 1k
Cp_done done 0 2f

Xctrl clk we waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 match0 match1 match2 match3 match4
+ match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 done wl0 wl1
+ wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bld0 bld1 bld2 bld3 bld4 bld5 bld6
+ bld7 bld8 bld9 bld10 bld11 bld12 bld13 bld14 bld15 forced addr0 addr1 addr2 addr3 hit vddd 0 cam_ctrl_cosim

* next stage stand-in on every output
Cl_wl0 wl0 0 5f
Cl_wl1 wl1 0 5f
Cl_wl2 wl2 0 5f
Cl_wl3 wl3 0 5f
Cl_wl4 wl4 0 5f
Cl_wl5 wl5 0 5f
Cl_wl6 wl6 0 5f
Cl_wl7 wl7 0 5f
Cl_wl8 wl8 0 5f
Cl_wl9 wl9 0 5f
Cl_wl10 wl10 0 5f
Cl_wl11 wl11 0 5f
Cl_wl12 wl12 0 5f
Cl_wl13 wl13 0 5f
Cl_wl14 wl14 0 5f
Cl_wl15 wl15 0 5f
Cl_bld0 bld0 0 5f
Cl_bld1 bld1 0 5f
Cl_bld2 bld2 0 5f
Cl_bld3 bld3 0 5f
Cl_bld4 bld4 0 5f
Cl_bld5 bld5 0 5f
Cl_bld6 bld6 0 5f
Cl_bld7 bld7 0 5f
Cl_bld8 bld8 0 5f
Cl_bld9 bld9 0 5f
Cl_bld10 bld10 0 5f
Cl_bld11 bld11 0 5f
Cl_bld12 bld12 0 5f
Cl_bld13 bld13 0 5f
Cl_bld14 bld14 0 5f
Cl_bld15 bld15 0 5f
Cl_forced forced 0 5f
Cl_addr0 addr0 0 5f
Cl_addr1 addr1 0 5f
Cl_addr2 addr2 0 5f
Cl_addr3 addr3 0 5f
Cl_hit hit 0 5f

.save v(clk) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
+ v(wl12) v(wl13) v(wl14) v(wl15) v(bld0) v(bld1) v(bld2) v(bld3) v(bld4) v(bld5) v(bld6)
+ v(bld7) v(bld8) v(bld9) v(bld10) v(bld11) v(bld12) v(bld13) v(bld14) v(bld15) v(forced) v(addr0) v(addr1) v(addr2) v(addr3) v(hit)

.control
tran 10p 116n
let half = vddd/2

* A measure that finds nothing keeps the value set here, and each of these counts as an error.
let wl5_write_v = 0
let wl6_write_v = 0
let wl6_in_row5_v = vddd
let wl5_in_row6_v = vddd
let wl56_idle_v = vddd
let wl_others_v = vddd
let wl6_rise = -1
let wl5_fall = -1
let bld_before_row5 = -1
let bld_row5 = -1
let bld_before_row6 = -1
let bld_row6 = -1
let bld_rise = -1
let force_before_v = vddd
let force_v = 0
let force_after_v = vddd
let addr_first = -1
let hit_first = -1
let hit_none = -1
let addr_forced = -1
let hit_forced = -1
let hit_after = -1

* word lines
meas tran wl5_write_v max v(wl5) from=30n to=40n
meas tran wl6_write_v max v(wl6) from=50n to=60n
meas tran wl6_in_row5_v max v(wl6) from=29n to=40n
meas tran wl5_in_row6_v max v(wl5) from=49n to=60n
let idle = v(wl5) + v(wl6)
meas tran wl56_idle_v max idle from=60.5n to=116n
let others = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)
meas tran wl_others_v max others from=0 to=116n
meas tran wl6_rise trig v(clk) val=half rise=3 targ v(wl6) val=half rise=1
meas tran wl5_fall trig v(clk) val=half fall=2 targ v(wl5) val=half fall=1
let wl6_rise_ns = wl6_rise*1e9
let wl5_fall_ns = wl5_fall*1e9

* bit-line data as words
let bld = 1*(v(bld0) gt half) + 2*(v(bld1) gt half) + 4*(v(bld2) gt half) + 8*(v(bld3) gt half) + 16*(v(bld4) gt half) + 32*(v(bld5) gt half) + 64*(v(bld6) gt half) + 128*(v(bld7) gt half) + 256*(v(bld8) gt half) + 512*(v(bld9) gt half) + 1024*(v(bld10) gt half) + 2048*(v(bld11) gt half) + 4096*(v(bld12) gt half) + 8192*(v(bld13) gt half) + 16384*(v(bld14) gt half) + 32768*(v(bld15) gt half)
meas tran bld_before_row5 find bld at=29.9n
meas tran bld_row5 find bld at=39n
meas tran bld_before_row6 find bld at=49.9n
meas tran bld_row6 find bld at=59n
meas tran bld_rise trig v(clk) val=half rise=3 targ v(bld8) val=half rise=1
let bld_rise_ns = bld_rise*1e9

* forced search flagged
meas tran force_before_v max v(forced) from=11n to=49n
meas tran force_v find v(forced) at=60n
meas tran force_after_v max v(forced) from=71n to=116n

* encoder
let addr = 1*(v(addr0) gt half) + 2*(v(addr1) gt half) + 4*(v(addr2) gt half) + 8*(v(addr3) gt half)
let hit = v(hit) gt half
meas tran addr_first find addr at=39n
meas tran hit_first find hit at=39n
meas tran hit_none find hit at=59n
meas tran addr_forced find addr at=79n
meas tran hit_forced find hit at=79n
meas tran hit_after find hit at=99n

* errors
let high = 0.9*vddd
let low = 0.1*vddd
let failures = (wl5_write_v lt high) + (wl6_write_v lt high)
let failures = failures + (wl6_in_row5_v gt low) + (wl5_in_row6_v gt low)
let failures = failures + (wl56_idle_v gt low) + (wl_others_v gt low)
let failures = failures + (wl6_rise_ns le 0) + (wl6_rise_ns gt 1) + (wl5_fall_ns le 0) + (wl5_fall_ns gt 1)
let failures = failures + (abs(bld_before_row5) gt 0.5) + (abs(bld_row5 - 255) gt 0.5) + (abs(bld_before_row6 - 255) gt 0.5) + (abs(bld_row6 - 65280) gt 0.5)
let failures = failures + (bld_rise_ns le 0) + (bld_rise_ns gt 1)
let failures = failures + (force_before_v gt low) + (force_v lt high) + (force_after_v gt low)
let failures = failures + (abs(addr_first - 3) gt 0.5) + (abs(hit_first - 1) gt 0.5) + (abs(hit_none) gt 0.5)
let failures = failures + (abs(addr_forced - 12) gt 0.5) + (abs(hit_forced - 1) gt 0.5) + (abs(hit_after) gt 0.5)
print wl6_rise_ns wl5_fall_ns bld_rise_ns
print failures
.endc

.end
