* Sense latch block bench
.include spice/sense_latch.spice

* supply
VDD vdd 0 {vdd}
VROW row_supply 0 {vdd}

* sense reference through its pin resistance, on-chip decoupling
VREF vref_source 0 0.2
RREF vref_source vref 1k
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* clock phases, two cycles at 50 MHz
* The trip comes 3.3 ns into each search, which leaves a matched ML near 0.6 V.
VARM arm_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
RARM arm_source arm 500
VRST rst_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
RRST rst_source mlrst 500
VSAE sae_source 0 pwl(0 0 13.3n 0 13.4n {vdd} 20.4n {vdd} 20.5n 0 33.3n 0 33.4n {vdd} 40.4n {vdd} 40.5n 0)
RSAE sae_source sae 500

* search lines: row a matches first, then misses, row b the other way round
VSLA sla_source 0 pwl(0 0 30n 0 30.1n {vdd})
RSLA sla_source sla 500
VSLB slb_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
RSLB slb_source slb 500

* row a match line, charged from its own supply so that the latch current stands alone
IMLA row_supply mla pwl(0 0 10n 0 10.1n 10u 13.3n 10u 13.4n 0 30n 0 30.1n 10u 33.3n 10u 33.4n 0)
XRSTA mla mlrst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTA1 mla sla stack_a 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTA2 stack_a vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cells and wire without the latch, 41 fF
XCELLA mla 0 sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
CWIREA mla 0 {13.7f*wire}

* row b match line
IMLB row_supply mlb pwl(0 0 10n 0 10.1n 10u 13.3n 10u 13.4n 0 30n 0 30.1n 10u 33.3n 10u 33.4n 0)
XRSTB mlb mlrst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTB1 mlb slb stack_b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTB2 stack_b vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cells and wire without the latch, 41 fF
XCELLB mlb 0 sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
CWIREB mlb 0 {13.7f*wire}

* latches with the controller bridge and wire on each flag
XA mla vref sae arm match_a vdd 0 sense_latch
XB mlb vref sae arm match_b vdd 0 sense_latch
CMATCHA match_a 0 {10f*wire}
CMATCHB match_b 0 {10f*wire}

* Each flag starts opposite to its first decision, so all four decisions are edges.
.ic v(xa.q)=0 v(xa.q_b)={vdd} v(xb.q)={vdd} v(xb.q_b)=0

.control
save v(vdd) v(sae) v(mla) v(mlb) v(xa.ref) v(xb.ref) v(match_a) v(match_b)
+ v(xa.matched) v(xa.missed) v(xb.matched) v(xb.missed) i(vdd)
tran 5p 42n

let half = v(vdd)[0] / 2
let decide_a = v(xa.matched) + v(xa.missed)
let decide_b = v(xb.matched) + v(xb.missed)
let input_a = v(mla) - v(xa.ref)
let input_b = v(mlb) - v(xb.ref)

* sense instants and decision instants
meas tran sense1 when v(sae)=half rise=1
meas tran sense2 when v(sae)=half rise=2
meas tran decide_a1 when decide_a=half rise=1
meas tran decide_b1 when decide_b=half rise=1
meas tran decide_a2 when decide_a=half rise=2
meas tran decide_b2 when decide_b=half rise=2

* flags at the end of each search and through the next restore
meas tran match_a1 find v(match_a) at=19.9n
meas tran match_b1 find v(match_b) at=19.9n
meas tran hold_a1 find v(match_a) at=29.9n
meas tran hold_b1 find v(match_b) at=29.9n
meas tran match_a2 find v(match_a) at=39.9n
meas tran match_b2 find v(match_b) at=39.9n
meas tran hold_a2 find v(match_a) at=41.9n
meas tran hold_b2 find v(match_b) at=41.9n

* flag delays after the sense edge
meas tran flag_a1 when v(match_a)=half rise=1 from=10n to=20n
meas tran flag_b1 when v(match_b)=half fall=1 from=10n to=20n
meas tran flag_a2 when v(match_a)=half fall=1 from=30n to=40n
meas tran flag_b2 when v(match_b)=half rise=1 from=30n to=40n

* latch input before the sense edge and at the decision
meas tran before_a1 find input_a at=13.2n
meas tran before_b1 find input_b at=13.2n
meas tran before_a2 find input_a at=33.2n
meas tran before_b2 find input_b at=33.2n
meas tran at_a1 find input_a when decide_a=half rise=1
meas tran at_b1 find input_b when decide_b=half rise=1
meas tran at_a2 find input_a when decide_a=half rise=2
meas tran at_b2 find input_b when decide_b=half rise=2

* matched and missed match lines at the sense
meas tran ml_match find v(mla) at=13.2n
meas tran ml_miss find v(mlb) at=13.2n

meas tran supply avg i(vdd) from=20n to=40n

let errors = (match_a1 lt half) + (match_b1 gt half) + (hold_a1 lt half) + (hold_b1 gt half)
let errors = errors + (match_a2 gt half) + (match_b2 lt half) + (hold_a2 gt half) + (hold_b2 lt half)
let delay_ns = 1e9 * max(flag_a1 - sense1, flag_b1 - sense1)
let delay_ns = max(delay_ns, 1e9 * max(flag_a2 - sense2, flag_b2 - sense2))
let regen_ns = 1e9 * max(max(decide_a1 - sense1, decide_b1 - sense1), max(decide_a2 - sense2, decide_b2 - sense2))

* Kick is the change of ML minus the local reference from just before the sense edge to the
* decision. On the missing row a positive kick pushes toward a false match, on the matched row a
* negative one toward a false miss.
let kick_mv = 1000 * max(at_b1 - before_b1, at_a2 - before_a2)
let match_kick_mv = 1000 * min(at_a1 - before_a1, at_b2 - before_b2)
let match_input_mv = 1000 * min(at_a1, at_b2)
let miss_input_mv = 1000 * max(at_b1, at_a2)
let ml_match_mv = 1000 * ml_match
let ml_miss_mv = 1000 * ml_miss
let supply_ua = -1e6 * supply / 2

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "regen_ns = $&regen_ns"
echo "ml_match_mv = $&ml_match_mv"
echo "ml_miss_mv = $&ml_miss_mv"
echo "match_input_mv = $&match_input_mv"
echo "miss_input_mv = $&miss_input_mv"
echo "kick_mv = $&kick_mv"
echo "match_kick_mv = $&match_kick_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
