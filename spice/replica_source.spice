* Charging source of the replica match line
.subckt replica_source RML VBP VBC CHGB MLRST VDD VSS

* two units, a row's source, into two rows' load, each 1.3 times the bias diode's unit
* The half rate comes from the load, not from half a source: a lone unit spread the trip by 8%
* of the replica time, while two units in the rows' centroid track every row.
XMS1 S1 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMM1 A1 VBP S1 VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMC1 RML VBC A1 VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.18 ad=0.5655 as=0.5655 pd=4.28 ps=4.28
XMS2 S2 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMM2 A2 VBP S2 VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMC2 RML VBC A2 VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.18 ad=0.5655 as=0.5655 pd=4.28 ps=4.28

* discharge, two rows' worth, so the line resets as fast as a row
XMR1 RML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 RML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_source
