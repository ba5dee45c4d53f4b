* Match-line sense latch
.subckt sense_latch ML VREF SAE ARM MATCH VDD VSS

* arm clocks, minimum size for the switch gates
XM1 arm_b ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 arm_b ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 arm_late arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 arm_late arm_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sense clock, sized to swing the tail gate in about 40 ps at ss_cold
XM5 sae_b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* local reference
* The switch settles the reference in about 0.2 ns. The dummy takes back half its channel charge,
* and it is clocked one inverter later so that it turns on only after the switch has opened.
* The capacitor, about 62 fF, equals the row's match line without this latch, the route into the
* core less the reference node's own wiring included, so the kick is common mode. Its size follows
* the extraction of rows 0 and 1 (22 fF of match-line wire against 11 fF on the reference node).
XM7 VREF arm_b ref VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 ref arm_late ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 ref VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* tail, wide enough that the pair and not the tail sets the current
XM9 tail sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, two fingers a side
* 2 um2 a side gives 6.0 mV of offset sigma over 30 samples at tt, and half the first cut's
* 4 um2 took 2.4 pJ off each search. L = 0.25 rather than 0.5 halves the decision time.
XM10 ml_drain ML tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 ml_drain ML tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 ref_drain ref tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 ref_drain ref tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair, pfets short for speed since the input pair's gain divides their offset
* The nfets give 2 % of the offset variance at ff_hot (sensitivity sum), so they are kept small. At
* 1.6/0.45 their gates slowed a single miss with slow devices at 85 C past 6 ns. The reference side
* pulls its output up when ML is the higher input, so that output sets the flag.
XM14 missed matched ml_drain VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 matched missed ref_drain VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM16 missed matched VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM17 matched missed VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* reset, minimum size
* The pair's drains are only shorted together, not grounded. Grounding them made the decision
* twice as slow at ss_cold, because they must climb past the body-biased pfet threshold first.
XM18 ml_drain sae_b ref_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 missed sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 matched sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR set-reset latch, set and reset inputs wide, feedback minimum
* The set and reset devices are twice the first cut, since 10 fF of wire on q and q_b in the drawn
* core made the latch the slowest step after the decision.
* Each regenerative output drives the pfet next to VDD, so both see the same load.
* The set-reset latch stays symmetric: with q's pull-up weaker than q_b's, it resolved ahead of a slow
* decision and kicked the regenerative nodes, which moved the flip point.
XM21 q_pull missed VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22 q q_b q_pull VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23 q missed VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 q_b_pull matched VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM26 q_b q q_b_pull VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM27 q_b matched VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM28 q_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, about 0.1 ns into the bridge and 10 fF of wire at ss_cold
* A miss reaches MATCH one gate later than a match (q falls, then q_b rises), so the buffer's
* pull-down is as strong as its pull-up and its threshold sits low.
XM29 MATCH q_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 MATCH q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sense_latch
