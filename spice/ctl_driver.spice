* Control-line buffer across the 17 rows
.subckt ctl_driver IN OUT VDD VSS

* first stage is about 5 fF of load for the detector's own output gates
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 A IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output
* fanout 5 into about 180 fF: 17 gates, 64 um of wire past the rows and 30 fF inside the drawn core
* The buffer stays at this size: one and a half times was 0.07 ns faster but cost 0.15 pJ a search.
XN2 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ctl_driver
