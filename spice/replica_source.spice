* Half-rate charging source of the replica match line
.subckt replica_source RML VBP VBC CHGB MLRST VDD VSS

* one unit, the same devices as in a row
XMS1 S1 CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM1 A1 VBP S1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 RML VBC A1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58

* discharge, as in a row, so both lines carry the same drain load
XMR RML MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_source
