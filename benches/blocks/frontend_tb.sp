* Charging front end: bias, 16 row sources, replica source and trip detector
.include spice/bias_gen.spice
.include spice/row_source.spice
.include spice/replica_source.spice
.include spice/trip_detector.spice
.include spice/sense_status.spice

* stand-in for the control-line drivers, fanout about 4
.subckt line_buffer IN OUT VDD VSS
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends line_buffer

* supplies, one source a group so each current can be read
VDDB vddb 0 {vdd}
VDDS vdds 0 {vdd}
VDDT vddt 0 {vdd}
VDDL vddl 0 {vdd}
VDDST vddst 0 {vdd}

* IBIAS, 10 uA from a high-impedance source that clamps near the supply
IIB 0 ibias 10u
RIB ibias 0 100Meg
DIB ibias ibclamp dclamp
VIB ibclamp 0 {vdd-0.55}
.model dclamp d is=1e-14
CIB ibias 0 0.5p

* clock stopped low after the third search, VREF decoupled
VCLK clksrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+ 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
RCLK clksrc clk 100
CCLK clk 0 {10f*wire}
VVREF vrefsrc 0 0.2
RVREF vrefsrc vref 1k
CVREF vref 0 2p

* bias and detector
XBIAS ibias en vbp vbc vbt vddb 0 bias_gen
XDET rml vref vbt clk decided biasen sae chgbd mlrstd arm vddt 0 trip_detector
CBP vbp 0 {20f*wire}
CBC vbc 0 {20f*wire}

* control-line drivers and their loads
XBUFC chgbd chgb vddl 0 line_buffer
XBUFR mlrstd mlrst vddl 0 line_buffer
XBUFE biasen en vddl 0 line_buffer
XBUFS sae saeo vddl 0 line_buffer
XBUFA arm armo vddl 0 line_buffer
CCHG chgb 0 {30f*wire}
CRST mlrst 0 {30f*wire}
CSAE saeo 0 {150f*wire}
CARM armo 0 {150f*wire}

* flags-latched status on the far end of the buffered sense and arm lines, as across the rows
* DECIDED back to the detector along the column, DONE to the controller's pin
XSTAT vref saeo armo decided done vddst 0 sense_status
CDECIDED decided 0 {10.9f*wire}
CDONE done 0 {2f*wire}

* replica, two units into two rows' load; its detector gate is the extra load
XREP rml vbp vbc chgb mlrst vdds 0 replica_source
CRML rml 0 {2*(52f+14f*wire)}

* row 0 matched, with its current sensed
XROW0 ml0s vbp vbc chgb mlrst vdds 0 row_source
VSEN0 ml0s ml0 0
CML0 ml0 0 {52f+14f*wire}

* row 1 misses, held by one conducting compare stack
XROW1 ml1 vbp vbc chgb mlrst vdds 0 row_source
CML1 ml1 0 {52f+14f*wire}
XST1 ml1 vddl st1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST2 st1 vddl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rows 2 to 14 matched
XROW2 ml2 vbp vbc chgb mlrst vdds 0 row_source
CML2 ml2 0 {52f+14f*wire}
XROW3 ml3 vbp vbc chgb mlrst vdds 0 row_source
CML3 ml3 0 {52f+14f*wire}
XROW4 ml4 vbp vbc chgb mlrst vdds 0 row_source
CML4 ml4 0 {52f+14f*wire}
XROW5 ml5 vbp vbc chgb mlrst vdds 0 row_source
CML5 ml5 0 {52f+14f*wire}
XROW6 ml6 vbp vbc chgb mlrst vdds 0 row_source
CML6 ml6 0 {52f+14f*wire}
XROW7 ml7 vbp vbc chgb mlrst vdds 0 row_source
CML7 ml7 0 {52f+14f*wire}
XROW8 ml8 vbp vbc chgb mlrst vdds 0 row_source
CML8 ml8 0 {52f+14f*wire}
XROW9 ml9 vbp vbc chgb mlrst vdds 0 row_source
CML9 ml9 0 {52f+14f*wire}
XROW10 ml10 vbp vbc chgb mlrst vdds 0 row_source
CML10 ml10 0 {52f+14f*wire}
XROW11 ml11 vbp vbc chgb mlrst vdds 0 row_source
CML11 ml11 0 {52f+14f*wire}
XROW12 ml12 vbp vbc chgb mlrst vdds 0 row_source
CML12 ml12 0 {52f+14f*wire}
XROW13 ml13 vbp vbc chgb mlrst vdds 0 row_source
CML13 ml13 0 {52f+14f*wire}
XROW14 ml14 vbp vbc chgb mlrst vdds 0 row_source
CML14 ml14 0 {52f+14f*wire}

* row 15 held at 1.1 V to show the source's compliance
XROW15 ml15 vbp vbc chgb mlrst vdds 0 row_source
VML15 ml15 0 1.1

* bias lines start drifted to the rail
.ic v(vbp)={vdd} v(vbc)={vdd}

.control
save v(vddl) v(clk) v(rml) v(vref) v(sae) v(done) v(mlrst) v(chgb) v(ml0) v(ml1) v(vbp) v(vbc) v(vbt) v(en) i(vsen0) i(vml15)
+ i(vddb) i(vdds) i(vddt) i(vddl) i(vddst) v(ibias)
tran 10p 100n
meas tran supply find v(vddl) at=1n
let half = supply/2

* searches after the rail start (1) and settled (2), each trip read at SAE
meas tran clk1 when v(clk)=$&half fall=1
meas tran cross1 when v(rml)=v(vref) cross=1 from=10n to=20n
meas tran trip1 when v(sae)=$&half rise=1 from=10n to=20n
meas tran clk2 when v(clk)=$&half fall=2
meas tran cross2 when v(rml)=v(vref) cross=1 from=30n to=40n
meas tran trip2 when v(sae)=$&half rise=1 from=30n to=40n
meas tran chgb2 when v(chgb)=$&half rise=1 from=30.5n to=40n
let replica1_ns = (cross1 - clk1)*1e9
let replica2_ns = (cross2 - clk2)*1e9
let detector1_ns = (trip1 - cross1)*1e9
let detector2_ns = (trip2 - cross2)*1e9
let trip_after_clk_ns = (trip2 - clk2)*1e9
let chgb_after_trip_ns = (chgb2 - trip2)*1e9
echo replica_cross_wake_ns = $&replica1_ns
echo replica_cross_ns = $&replica2_ns
echo detector_delay_wake_ns = $&detector1_ns
echo detector_delay_ns = $&detector2_ns
echo trip_after_clk_ns = $&trip_after_clk_ns
echo chgb_after_trip_ns = $&chgb_after_trip_ns

* status after the sense, and the match-line reset it lets through in the next restore
meas tran done2 when v(done)=$&half rise=1 from=30n to=40n
meas tran rise2 when v(clk)=$&half rise=2
meas tran mlrst2 when v(mlrst)=$&half rise=1 from=39n to=50n
meas tran ml_reset find v(ml0) at=49.9n
let done_after_trip_ns = (done2 - trip2)*1e9
let done_before_rise_ns = (rise2 - done2)*1e9
let mlrst_after_rise_ns = (mlrst2 - rise2)*1e9
let ml_reset_mv = ml_reset*1e3
echo done_after_trip_ns = $&done_after_trip_ns
echo done_before_rise_ns = $&done_before_rise_ns
echo mlrst_after_rise_ns = $&mlrst_after_rise_ns
echo ml_reset_mv = $&ml_reset_mv

* match lines at the trip and at the end of the search
meas tran ml_match_at_trip find v(ml0) at=$&trip2
meas tran ml_miss_at_trip find v(ml1) at=$&trip2
meas tran ml_match_final find v(ml0) at=39.5n
meas tran vref_at_trip find v(vref) at=$&trip2
let margin_mv = (ml_match_at_trip - ml_miss_at_trip)*1e3
echo ml_margin_at_trip_mv = $&margin_mv

* currents during the settled search
let sample = (clk2 + cross2)/2
meas tran irow find i(vsen0) at=$&sample
meas tran irow_1v1 find i(vml15) at=$&sample
let irow_ua = irow*1e6
let irow_1v1_ua = irow_1v1*1e6
echo row_current_ua = $&irow_ua
echo row_current_at_1v1_ua = $&irow_1v1_ua
meas tran ibias_on avg i(vddb) from=25n to=29.5n
meas tran idet_on avg i(vddt) from=25n to=29.5n
let ibias_on_ua = -ibias_on*1e6
let idet_on_ua = -idet_on*1e6
echo bias_supply_on_ua = $&ibias_on_ua
echo detector_supply_on_ua = $&idet_on_ua

* wake-up of the bias lines from the rail
meas tran vbp_settled find v(vbp) at=29.5n
meas tran vbc_settled find v(vbc) at=29.5n
let vbp_near = vbp_settled + 0.01
let vbc_near = vbc_settled + 0.01
let vbc_near30 = vbc_settled + 0.03
meas tran vbp_wake when v(vbp)=$&vbp_near fall=1
meas tran vbc_wake when v(vbc)=$&vbc_near fall=1
meas tran vbc_wake30 when v(vbc)=$&vbc_near30 fall=1
let vbp_wake_ns = vbp_wake*1e9
let vbc_wake_ns = vbc_wake*1e9
echo vbp_wake_ns = $&vbp_wake_ns
let vbc_wake30_ns = vbc_wake30*1e9
echo vbc_wake_ns = $&vbc_wake_ns
echo vbc_wake_30mv_ns = $&vbc_wake30_ns

* standby with the clock stopped low after the third trip
meas tran trip3 when v(sae)=$&half rise=1 from=50n to=60n
meas tran ib_stop avg i(vddb) from=80n to=100n
meas tran is_stop avg i(vdds) from=80n to=100n
meas tran it_stop avg i(vddt) from=80n to=100n
meas tran il_stop avg i(vddl) from=80n to=100n
meas tran ist_stop avg i(vddst) from=80n to=100n
let standby_na = -(ib_stop + is_stop + it_stop + il_stop + ist_stop)*1e9
let standby_bias_na = -ib_stop*1e9
let standby_sources_na = -is_stop*1e9
let standby_detector_na = -it_stop*1e9
let standby_buffers_na = -il_stop*1e9
let standby_status_na = -ist_stop*1e9
echo standby_na = $&standby_na
echo standby_bias_na = $&standby_bias_na
echo standby_sources_na = $&standby_sources_na
echo standby_detector_na = $&standby_detector_na
echo standby_buffers_na = $&standby_buffers_na
echo standby_status_na = $&standby_status_na
meas tran vbp_stop find v(vbp) at=100n
meas tran vbc_stop find v(vbc) at=100n
meas tran ibias_pin_stop find v(ibias) at=100n
.endc
.end
