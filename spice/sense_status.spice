* Flags-latched status, a dummy sense latch at the far end of the sense line
* DECIDED rises once the dummy has decided either way, and lets the detector reset the match lines.
* DONE rises only when it decided a miss, as it does with VREF in its range; VREF near 0 V turns it
* the other way, and the controller then flags the search as forced.
.subckt sense_status VREF SAE ARM DECIDED DONE VDD VSS

* sense and arm clocks, as in every row
XM1 arm_b ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 arm_b ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 sae_b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail at a quarter of a row's width
* The dummy sees VREF against ground, a larger input than any row, so a weaker tail makes it
* decide after the slowest row and DONE never marks a flag that is still moving. At a third of a
* row's width it led the last flag by only 16 ps with slow devices at 85 C and light passives.
XM9 tail sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98

* input pair, the match-line side held at ground, the VREF side 40% wider
* The skew sets the dummy's own threshold: it decides a miss once VREF exceeds 22 mV (ss_cold) to
* 54 mV (ff_hot) in benches/blocks/status_threshold_tb.sp, and a match below, as with VREF missing,
* so DONE then stays low and the controller flags the search. A balanced dummy stayed undecided with
* both inputs at ground, and the reset that waits for it never came. Twice a row's length doubles the
* pair's area against mismatch: with the kit's mismatch models, 16 draws at each of ss_cold, ff_hot,
* sf_hot and fs_cold all decided a match at 0 V and a miss at 0.1 V, the bottom of VREF's range.
XM10 ml_drain VSS tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 ml_drain VSS tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 ref_drain VREF tail VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78
XM13 ref_drain VREF tail VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78

* regenerative pair and reset as in a row, with nfets of 1.6/0.45 um, which keep the dummy's decision
* behind the rows'
XM14 missed matched ml_drain VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 matched missed ref_drain VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM16 missed matched VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.45 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM17 matched missed VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.45 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM18 ml_drain sae_b ref_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 missed sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 matched sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear = NOR(arm_b, SAE), high from the start of a search until the sense
XK1 k1 arm_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 clear SAE k1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 clear arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 clear SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* status latch, set by either decision, cleared by clear
* Either output counts, so a dummy that mismatch turns the other way still marks the flags latched.
XM21 q_pull clear VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 q q_b q_pull VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 q clear VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 q_b_pull missed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM25B q_b_mid matched q_b_pull VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM26 q_b q q_b_mid VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM27 q_b missed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27B q_b matched VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 q_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer into the detector and about 100 um of wire back to the core
XM29 DECIDED q_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 DECIDED q_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miss latch, set by a decided miss only, cleared with the status latch
* It holds DONE through the high phase, after SAE has fallen and reset the dummy's outputs, so the
* controller registers it at the rising edge. Half the status latch's widths: it drives one buffer.
XM31 d_pull clear VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 d d_b d_pull VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 d clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM34 d d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 d_b_pull missed VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM36 d_b d d_b_pull VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM37 d_b missed VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM38 d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer into the controller's register and the short wire to the macro's pin
XM39 DONE d_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 DONE d_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimates, as extracted on the nodes of the drawn latches in the core
* The dummy must decide after the slowest row, and the drawn rows carry this wiring.
CWMISSED missed VSS {13.6f*wire}
CWMATCHED matched VSS {13.8f*wire}
CWMLDRAIN ml_drain VSS {11.4f*wire}
CWREFDRAIN ref_drain VSS {12.1f*wire}
CWTAIL tail VSS {13.9f*wire}
CWSAEB sae_b VSS {15.6f*wire}
CWQ q VSS {9.3f*wire}
CWQB q_b VSS {10.9f*wire}
CWD d VSS {5f*wire}
CWDB d_b VSS {5f*wire}
.ends sense_status
