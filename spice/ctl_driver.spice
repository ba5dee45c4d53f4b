* Control-line buffer across the 17 rows
.subckt ctl_driver IN OUT VDD VSS

* first stage is about 8 fF of load for the detector's own output gates
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1 A IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* output
* fanout 5 into about 180 fF: 17 gates, 64 um of wire past the rows and 30 fF inside the drawn core,
* edges near 0.15 ns
XN2 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends ctl_driver
