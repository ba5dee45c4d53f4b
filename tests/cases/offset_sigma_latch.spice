* Small latch for tests/test_offset_sigma.py
.subckt sense_latch ML VREF SAE ARM MATCH VDD VSS
XA out ML tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB out_b VREF tail VDD sky130_fd_pr__pfet_01v8 w=4
+ l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC out SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCAP tail VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sense_latch
