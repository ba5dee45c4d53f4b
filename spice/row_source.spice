* Match-line charging source of one row
.subckt row_source ML VBP VBC CHGB MLRST VDD VSS

* unit 1, enable switch, source and cascode
* Minimum length keeps the 40 gates on VBP near 0.25 pF, so the bias wakes within two restore phases.
* Each device is 1.2 times the bias diode's unit at the same current density, so a unit gives 8 uA
* and a row 16 uA with the diode's headroom. The drawn core's wiring had cost 2 ns of race at ss_cold.
XMS1 S1 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMM1 A1 VBP S1 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMC1 ML VBC A1 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=3.98 ps=3.98

* unit 2
XMS2 S2 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMM2 A2 VBP S2 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMC2 ML VBC A2 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=3.98 ps=3.98

* discharge
XMR ML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends row_source
