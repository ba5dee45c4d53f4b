* Replica trip detector and phase logic
.subckt trip_detector RML VREF VBT CLK DONE BIASEN SAE CHGB MLRST ARM VDD VSS

* tail, 4 x the VBT diode, on only while the sources charge (CHGB low)
* The drawn detector carries 6 to 8 fF of wire on each high-impedance node, which at twice the VBT
* current made the trip 0.2 ns slower than on the schematic at ss_cold.
XMT1 T0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 T0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS TAIL CHGB T0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two fingers a side for a common centroid
* Short channels keep the source node low enough for the tail at ss_cold. A larger pair and mirror
* (2.25 times the area) cut the trip's spread by a third but made the detector 0.4 ns slower, a
* worse trade for the delay's mean plus 3 sigma.
XM1A D1 RML TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B D1 RML TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2A X VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B X VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, long enough that its offset stays below the pair's
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage, 2 x the VBT diode
* M5 matches M4 and its load carries half the tail, so Y sits mid-rail at zero input.
XM5 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 Y0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6S Y CHGB Y0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamps to not tripped while the comparator is off
* Gating the comparator with CHGB rather than the trip latch keeps it off through restore, which
* saves about 0.5 pJ a search. It wakes from its clamps as the race starts, nearly 3 ns before the
* replica can reach VREF.
XCD D1 CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX X CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCY Y CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set pulse
* A strong pull-up puts the threshold high, so S rises early in the fall of Y.
XSP S Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN S Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* forced set, FS = NOR(ARMI, DONE)
* A rising CLK edge that finds the flags not latched sets the trip latch itself, so the sense comes
* before the match-line reset, which waits for DONE.
XFP1 F1 ARMI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFP2 FS DONE F1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN1 FS ARMI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 FS DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIP latch, QB = NOR(S, FS, Q)
XLP1 L1 S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 L2 FS L1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP3 QB Q L2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 QB FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLN3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* TRIP latch, Q = NOR(MLRST, QB)
XLP4 L3 MLRST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP5 Q QB L3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4 Q MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLN5 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* inner CLK and DONE inverses
XIP ARMI CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XIN ARMI CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDP DONEB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDN DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* MLRST = NOR(ARMI, DONEB), high in restore once the flags are latched
XRP1 R1 ARMI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP2 MLRST DONEB R1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN1 MLRST ARMI VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRN2 MLRST DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* CHGB = NAND(ARMI, QB)
XCP1 CHGB ARMI VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCP2 CHGB QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCN1 CHGB ARMI C1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCN2 C1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* SAE = NOR(QB, MLRST)
* The reset gates SAE off in restore, so a comparator that reads tripped there (VREF at 0 V) can
* no longer pulse the latches.
XEP1 E1 QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEP2 SAE MLRST E1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEN1 SAE QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 SAE MLRST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* search phase, the inverse of CHGB, for the clamp of Y
XGP CHG CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN CHG CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
XAP ARM CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XAN ARM CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBP BIASEN Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
XBN BIASEN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends trip_detector
