* Charging source of the replica match line
.subckt replica_source RML VBP VBC CHGB MLRST VDD VSS

* two units, a row's source, into two rows' load, each 1.2 times the bias diode's unit
* The half rate comes from the load, not from half a source: a lone unit spread the trip by 8%
* of the replica time, while two units in the rows' centroid track every row.
XMS1 S1 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMM1 A1 VBP S1 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMC1 RML VBC A1 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=3.98 ps=3.98
XMS2 S2 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMM2 A2 VBP S2 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMC2 RML VBC A2 VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=3.98 ps=3.98

* discharge, two rows' worth, so the line resets as fast as a row
XMR1 RML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 RML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_source
