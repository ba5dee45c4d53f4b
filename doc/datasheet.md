# bohea-match: 16 x 16 current-race binary CAM on SKY130

bohea-match is a 16-word by 16-bit binary content-addressable memory macro for the SKY130 kit. Every
search compares a 16-bit key with all 16 stored words in one clock cycle and returns a flag per word,
the lowest matching address and a hit bit. It is built for the template look-up of a wearable biosignal
processor, where a quantized beat-feature word is compared with the stored templates on every beat.

The match lines are sensed by current race. They start each search discharged, every row charges its
own line from an equal cascode current source, and a row with a missing bit holds its line near ground
through the conducting compare stack. A replica line, charged by a row's source into two rows' load,
rises at half the row rate and trips a detector when it crosses the sense reference VREF. At that
instant a matching row sits near twice VREF, and the detector fires a PMOS-input StrongARM latch in
every row, which compares its match line with its own sampled copy of VREF. No match line swings rail to
rail and the search lines carry the key directly, so only the key bits that change cost energy.

The macro consists of the analog array (cells, drivers, sources, replica, detector and latches on VDDA)
and a small synthesised controller on VDDD that writes the words, registers the address and hit, and
marks searches whose flags were not latched in time.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | High phase restores and writes, low phase searches. A stopped clock must be held low. |
| WE, WADDR[3:0], WDATA[15:0] | in | Write port, sampled at the rising edge. The addressed word is written in that high phase. |
| KEY[15:0] | in | Search key, straight into the search-line drivers. It may change at the falling edge. |
| IBIAS | in | Bias current, 10 uA sunk into the macro from a current source. It is drawn in every phase. |
| VREF | in | Sense reference, 0.20 V nominal, decoupled on chip by 2 pF. |
| MATCH[15:0] | out | Latched flags, one per word, from the analog array. Timed into 5 fF each, the benches' load. |
| DONE | inside the macro | Flags-latched status from the analog array to the controller, which registers its inverse as FORCED. Timed into the controller's input alone, with 2 fF of wire. |
| ADDR[3:0], HIT | out | Lowest matching word and any match, registered at the rising edge after the search. |
| FORCED | out | Registered with ADDR and HIT. When 1, the flags were not latched by that rising edge, and ADDR and HIT are invalid. |
| VDDA, VDDD, VSS | supply | Analog supply and controller supply, both 1.62 to 1.98 V. |

## Operation and timing

A cycle starts at the rising edge of CLK. During the high phase the match lines are discharged, every
sense latch samples VREF on its reference capacitor, and a write (WE high at the rising edge) puts WDATA
into word WADDR. The falling edge starts the search. The sources turn on, the key reaches the search
lines, and the replica trip fires the latches. Once they have decided, the sources and the bias turn
off until the next rising edge. The flags then hold until the next sense. The same cycle's search sees
a word written in its high phase.

The figures below were run at 50 MHz with a 50% duty cycle (10 ns high, 10 ns low). Other periods and
duty cycles were not run.

| Parameter | Value | Where it comes from |
|---|---|---|
| Clock period, as run | 20 ns | every transistor bench |
| KEY change | at the falling edge, stable until MATCH is valid | search and function benches |
| WE, WADDR, WDATA arrival | within 4 ns after a rising edge, for the next one (the benches change them at the falling edge) | controller flow, met at both corners |
| WE, WADDR, WDATA hold | 0.5 ns after the rising edge | controller flow, met at both corners |
| Search delay, last search-line edge to last MATCH edge | 4.09 ns (ff_hot) to 5.83 ns (ss_cold), 5.93 ns with slow devices at 85 C | search bench, extracted core |
| MATCH valid after the falling edge (search-line driver included) | 6.2 ns at ss_cold, 6.3 ns with slow devices at 85 C | search bench |
| MATCH held | until the sense of the next search | function bench checks it through the high phase |
| ADDR, HIT, FORCED valid after the rising edge | 1.6 ns at the slow corner | controller flow |
| Word lines after CLK | 0.84 ns at the slow corner, limit 1.0 ns | controller flow |

The search delay is counted from the 50% point of the last search-line edge at the far end of the
array to the 50% point of the last MATCH edge, so it excludes the search-line drivers.

### Start-up

After power-up, hold CLK and WE low with the other inputs at valid levels, then start the clock. The
first low phase is a search, and from the second rising edge on every controller output is known (the
reset test in Icarus, benches/logic/cam_ctrl_reset_tb.sv, starts every register and latch unknown and
counts 0 unknown outputs after this sequence). The controller has no reset pin, because every register
loads from its inputs at each rising edge.

### Forced searches

When the flags are not latched by the rising edge, the trip detector fires the sense itself at that
edge, before the match lines are reset, and turns the sources off. The controller registers the status
of the macro (DONE) at the same edge, and FORCED = 1 marks that ADDR and HIT are invalid. The flags of
a forced search read the match lines as they were at the edge. The next search is never corrupted,
because the match-line reset waits for the status. A forced search is seen when the low phase is too
short, and while IBIAS is missing or still settling.

### Stopped clock

A stopped clock must be held low. The search of the last low phase finishes, the sources and bias are
off, and the flags, ADDR and HIT hold. Held high, the detector's bias and restore gates stay on and
draw about 90 uA at tt. The bias input keeps drawing IBIAS in either state.

## Specification and figures

Every row of the specification is judged by `signoff run signoff/cam.toml` on the transistor benches,
with the drawn core extracted (capacitance only) inside the schematic array, and by `signoff run
signoff/cam_core.toml` on the drawn core alone. The figures below are from the run of .ci/run on a fresh
clone of commit bae629b on 2026-12-23 (`make check`, both configurations).

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source |
|---|---|---|---|---|---|---|---|
| Function: wrong flags, address and hit bits (1406 checks a run) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| Search delay (ns) | 6 or less | 4.77 | 5.83 | 4.09 | 5.28 | 5.27 | extracted core |
| Search delay, stretch goal (ns) | 4 or less | 4.77 | 5.83 | 4.09 | 5.28 | 5.27 | extracted core, not met |
| Matched minus single-miss ML at the sense (mV) | 80 or more | 534 | 546 | 517 | 569 | 521 | extracted core |
| Latch offset sigma, 30 samples (mV) | 10 or less | 6.55 (mean +5.7) on this bench's seeds; true sigma 9.14 | | true sigma 10.47; 10.8 on another seed set | | | schematic latch on a real row; not met by the latch |
| Latch offset sigma of the drawn core, row 0, 30 samples (mV) | 10 or less | 7.5 (mean +2.0) | 5.9 (mean +1.9) | 9.1 (mean +4.2) | | | extracted core |
| Latch offset sigma of the drawn core, row 1, 30 samples (mV) | 10 or less | | | 11.5 (mean -2.4) | | | extracted core, not met |
| Energy per search, 50 MHz, random keys (pJ) | 12 or less | 11.79 | | | | | extracted core |
| Energy per search, stretch goal (pJ) | 6 or less | 11.79 | | | | | extracted core, not met |
| Standby current, clock stopped (uA) | 10 or less | | | 0.29 | | | extracted core |
| Model search delay against transistors (%) | within 15 | -0.22 | -0.15 | -0.56 | -0.32 | +0.21 | model against extracted core |
| Controller testbench failures | 0 | 0 | | | | | RTL on the model, 496 checks, VREF at 0 V flagged |
| Controller outputs unknown after the start-up sequence | 0 | 0 | | | | | RTL on the model |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 0 or more | 0.165 | | | | | controller flow |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0 or more | 0.147 | | | | | controller flow |
| Routing and DRC violations | 0 | 0 | | | | | controller flow |

The flow rows are the flow's own slow and fast Liberty corners, listed under tt. The core's latch
offset rows run at tt, ss_cold and ff_hot, the three corners that its configuration holds. The
latch offset row of the macro drives one schematic sense latch from a real single-miss row, and the
rows of the drawn core bisect one extracted latch at a time with the other held 100 mV under the
reference, row 0 at all three corners and row 1 at ff_hot.

A 30-sample sigma scatters by about 13 % around the true figure, so the latch is also judged by a
sensitivity sum over every device (`tools/offset_sigma.py --corners tt ff_hot`, schematic latch in the
offset bench, run 2026-12-23): 9.14 mV at tt and 10.47 mV at ff_hot. The regenerative pfets XM14 and
XM15 give 65 % of the variance at ff_hot and the input pair 31 %, because the pair's gain ahead of the
regeneration is small. This is why row 1's core row fails, and why the draws of row 0 (9.1 mV at
ff_hot) and of the macro's own offset row pass. At ss_cold the tool refuses its bench, because MATCH
does not reach a rail within 3 ns of the sense near the flip point, with this latch and with the one
before its regenerative nfets were made smaller.

Rows that the project added, on the same run:

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Search bench: wrong flags, FORCED, ADDR and HIT | 0 | 0 | 0 | 0 | 0 | 0 |
| DONE after the last MATCH edge (ns) | 0 or more | 0.39 | 0.71 | 0.24 | 0.51 | 0.47 |
| Slowest decision, mean plus 3 sigma, 10 samples (ns) | 6 or less | | 6.09, not met | | | |
| Its margin, mean minus 3 sigma (mV) | 80 or more | | 496 | | | |
| Its DONE lead, mean minus 3 sigma (ns) | 0 or more | | 0.56 | | | |
| Search delay of the search bench with slow devices at 85 C (ns) | 6 or less | | 5.93 (at 85 C) | | | |
| DONE lead of the one-search deck with slow devices at 85 C (ns) | 0 or more | | 0.59 (at 85 C) | | | |
| Searches after a gated IBIAS source, wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Searches after a gated IBIAS source, flagged | | 2 | 2 | 2 | 2 | 2 |

![Search delay and margin across corners](search_corners.png)

The plot is made by `tools/plots.py corners` from the search bench's run folders of the run above.

## Match-line race

![Match-line race at tt](search_race_tt.png)

The race of the search at 70 ns of the search bench at tt, with key 0xA5C3 (schematic array with the
extracted core, from `tools/pin_sweep.py vref --corner tt` at 0.2 V on 2026-12-23, drawn by
`tools/plots.py race`). Row 0 matches and charges at the full row rate. Row 1 misses bit 0 and settles
near 80 mV on one conducting stack, and row 3 misses every bit and stays at ground. The replica line
rises at half the row rate and crosses VREF at about 72.7 ns. SAE reaches the far latch about 1.5 ns
later, when row 0 is near 0.65 V, and MATCH0 rises 0.7 ns after that.

## VREF range

The search bench was run with the VREF source moved (`tools/pin_sweep.py vref`, 2026-12-23, on the tree
of the sign-off run above). Wrong bits count flags, ADDR and HIT that differ from the expected ones. The
point ss, 85 C is slow devices at 1.62 V and 85 C with the slow corner's wire and passives.

| VREF (V) | Corner | Wrong bits | Search delay (ns) | Margin (mV) |
|---|---|---|---|---|
| 0.050 | tt | 14 | 3.76 | 262 |
| 0.075 | ff_hot | 8 | 3.33 | 310 |
| 0.100 | tt | 0 | 4.26 | 372 |
| 0.100 | ss_cold | 0 | 5.46 | 376 |
| 0.100 | ff_hot | 0 | 3.51 | 356 |
| 0.100 | sf_hot | 0 | 4.89 | 404 |
| 0.100 | fs_cold | 0 | 4.83 | 352 |
| 0.100 | ss, 85 C | 14 | 5.19 | 363 |
| 0.125 | ss, 85 C | 14 | 5.64 | 409 |
| 0.140 | ss, 85 C | 0 | 5.89 | 434 |
| 0.150 | tt | 0 | 4.48 | 457 |
| 0.150 | ss_cold | 0 | 5.50 | 463 |
| 0.150 | ss, 85 C | 0 | 5.81 | 451 |
| 0.175 | ss, 85 C | 0 | 5.83 | 491 |
| 0.200 | tt | 0 | 4.77 | 534 |
| 0.200 | ss, 85 C | 0 | 5.93 | 531 |
| 0.250 | tt | 0 | 5.10 | 611 |
| 0.250 | ss_cold | 0 | 6.23 | 634 |
| 0.300 | tt | 0 | 5.44 | 689 |
| 0.350 | tt | 0 | 5.80 | 765 |
| 0.400 | tt | 0 | 6.18 | 844 |

The margin is the smallest matched minus single-miss match-line voltage at the sense instant. The 0.2 V
figures at the other corners are those of the sign-off run.

Below about 0.1 V a single miss settles above VREF and flags. Above the range the replica takes longer
to reach VREF and the search delay grows by about 0.7 ns for each 0.1 V. The macro meets every row at the
five sign-off corners from 0.10 V to 0.20 V. With slow devices at 85 C a single miss settles at 137 mV,
so VREF at 0.10 V and 0.125 V flags it as a match, and over the whole supply and temperature range the
VREF range is 0.15 V to 0.20 V. At 0.14 V that point was still right, but with the single miss only 3 mV
under VREF, and within the range only 0.20 V keeps it about six latch offset sigmas under VREF. At tt the
macro works from 0.10 V to 0.35 V, and at ss_cold the search delay passes 6 ns between 0.20 V and 0.25 V.

With VREF missing (0 V) the replica trips as soon as the sources start, every latch decides on its own
offset, and most rows flag, the all-miss key included. The macro still fires exactly one sense per search
and none in the high phase, the status decides in every search, and DONE stays low, so the controller
flags every such search by FORCED (benches/blocks/vref_missing_tb.sp at its six crossings, `make
crossings` bench vref_missing, 2026-12-22, schematic status dummy with the extracted core). The first
search after VREF returns is right. The status dummy compares VREF with ground and decides a miss, which
raises DONE, only above its threshold: 22 mV at ss_cold, 26 mV at fs_cold, 32 mV at sf_hot, 36 mV at tt
and 54 mV at ff_hot (`tools/spice_run benches/blocks/status_threshold_tb.sp CORNER`, 2026-12-22,
schematic). Between 0.1 V and 0.2 V every search raises DONE. Below its range, VREF may land near that
threshold, where the dummy decides late: DONE then stays low and the search is flagged.

## Energy and standby

Energy per search at tt, 1.8 V, 27 C, 50 MHz, random keys, split by block (`tools/energy_split.py
energy --corner tt`, 2026-12-23, extracted core in the schematic array). The energy bench measures the
whole VDDA supply, and the split places a meter in the supply pin of each group of blocks.

| Block | Energy a search (pJ) | Share |
|---|---|---|
| Drawn core: bias generator, trip detector, replica source, sources and latches of rows 0 and 1 | 4.21 | 36% |
| Sense latches of rows 2 to 15 | 2.89 | 25% |
| Control-line drivers (SAE, CHGB, MLRST, ARM) | 1.43 | 12% |
| Charging sources of rows 2 to 15 | 1.43 | 12% |
| Search-line drivers | 1.06 | 9% |
| Status dummy latch, with its DECIDED and DONE latches | 0.77 | 7% |
| Cell array and replica rows, bit-line and word-line drivers (no writes) | below 0.001 | 0% |
| Total | 11.79 | |

The schematic macro took 9.2 pJ with the latch before its regenerative nfets were made smaller (not run
since). The drawn core's wiring on SAE_R, ARM_R and the latches' own nodes added most of the difference
(the note "Search energy rose past 12 pJ with the drawn core").

Standby current at ff_hot (1.98 V, 85 C, fast corner), clock stopped low (`tools/energy_split.py
standby`, 2026-12-23):

| Block | Standby current (uA) | Share |
|---|---|---|
| Sense latches of rows 2 to 15 | 0.087 | 30% |
| Search-line drivers | 0.062 | 21% |
| Bit-line drivers | 0.060 | 21% |
| Drawn core | 0.035 | 12% |
| Charging sources of rows 2 to 15 | 0.016 | 6% |
| Word-line drivers | 0.008 | 3% |
| Control-line drivers | 0.007 | 3% |
| Cell array and replica rows | 0.007 | 2% |
| Status dummy latch | 0.007 | 2% |
| Total | 0.289 | |

Standby is leakage alone, since the bias and the detector are off while the clock is held low.

### Bias input

The IBIAS pin sinks its current in every phase, so the source must supply 10 uA while the clock runs
and while it is stopped. It drew 9.95 uA on average over the energy bench's searches at tt, and
9.97 uA in standby at ff_hot (standby bench, ibias_ua). Neither figure is counted in the VDDA rows.

### Wake-up after a gated IBIAS source

A system may gate its IBIAS source off in a pause. The bias gates then drift, and the first searches
after the source returns can come too late. The wake bench (benches/wake.sp) gates the source off for
400 ns with its output grounded, then restarts the clock. At every corner the first two searches are
flagged by FORCED, and every search after them is right. Allow two cycles after the source returns.

## Feedback loops and start-up

No block of the macro closes a linear feedback loop, so no stability row applies. The bias generator is
a set of diode-connected mirrors fed by the IBIAS pin, with a self-cascode for VBC. The trip detector is
an open-loop two-stage comparator (a mirror-loaded pair and a gain stage) followed by NOR latches. The
sense latches and the status are StrongARM latches with positive feedback that are reset every cycle.
No block biases itself either, so no start-up row applies. Every current comes from IBIAS, and the wake
bench covers a start from a grounded bias source.

## Controller

The controller (rtl/cam_ctrl.sv) was synthesised with sky130_fd_sc_hd and taken through the kit's stock
OpenROAD flow (`make flow`, flow/) at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners
with a 5% derate. Its word lines use the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1).

| Figure | Value |
|---|---|
| Cells (without taps and fillers) | 141, 16 of them clock gates and 22 flip-flops |
| Cell area | 1516 um2, on a die of 54.4 um x 54.4 um |
| Leakage | 1.98 uW at the fast corner (ff, 100 C, 1.95 V), 0.13 nW at the slow one (ss, -40 C, 1.60 V) |
| Worst setup slack, both corners | 0.165 ns (the word-line limit at the slow corner) |
| Worst hold slack, both corners | 0.147 ns |
| Routing and DRC violations, unrouted nets, antenna nets | 0 |

The input delays of the flow come from the transistor search bench of 2026-12-22: MATCH and DONE at most
6.3 ns and 6.7 ns after CLK falls (ss_cold), and at the earliest 0.9 ns and 1.4 ns after CLK rises
(ff_hot, a forced search). In the sign-off run above MATCH arrives at most 6.2 ns after CLK falls at
ss_cold and 6.3 ns with slow devices at 85 C, and DONE rises 6.9 ns after CLK falls at both points, 0.2
ns later than its input delay. The flow has not been run with that figure. In the transistor benches the
co-simulated controller answers through bridges of 0.2 ns, while the flow gives up to 1.7 ns at the slow
corner. The bridges need not follow the flow. The controller's outputs drive only the write path (WL,
BLD) and the system (ADDR, HIT, FORCED), while the race takes its edges from CLK through the trip
detector. A write still has the rest of the high phase after BLD settles. A function run at ss_cold with
bridges of 1.7 ns (`tools/spice_run` on a copy of benches/function.sp with delay=1.7n, 2026-12-22) gave 0
wrong bits in 1406 checks, the same as with 0.2 ns.

## Model

model/cam_macro.sv is a real-valued SystemVerilog model of the analog array for system simulation. It
takes its parameters from block simulations at each corner, and the model bench (`model` in
signoff/cam.toml) compares its search delay with the transistors at the same corner.

| Corner | Model delay (ns) | Transistor delay (ns) | Error |
|---|---|---|---|
| tt | 4.76 | 4.77 | -0.22% |
| ss_cold | 5.82 | 5.83 | -0.15% |
| ff_hot | 4.07 | 4.09 | -0.56% |
| sf_hot | 5.27 | 5.28 | -0.32% |
| fs_cold | 5.28 | 5.27 | +0.21% |

The fitted parameters at each corner (row current, C_ML, stack resistance, replica rate, driver,
detector and latch delays) are printed by the bench and kept in its run folder, never in the
repository. doc/model.md gives the equations and how each parameter is fitted. The controller
testbench runs the model at its design values.

## Open items

These stand in signoff/pending, each with its reason and attempts:

| Item | Figure | Limit |
|---|---|---|
| Latch offset sigma of the sense latch of every row, true sigma from the sensitivity sum | 10.47 mV at ff_hot | 10 mV |
| Latch offset sigma of the drawn core, row 1 (cam_core's own row) | 11.5 mV at ff_hot | 10 mV |
| Slowest decision under mismatch, mean plus 3 sigma, 10 samples at ss_cold (a row of the project's own) | 6.09 ns | 6 ns |
| The planted slip of the latch's tail, on DONE's lead with slow devices at 85 C | DONE 0.08 ns after the last flag, not caught | caught |
| Search delay, stretch goal | 5.83 ns at ss_cold | 4 ns |
| Energy per search, stretch goal | 11.79 pJ at tt | 6 pJ |

The drawn core's wiring sets the slowest decision under mismatch, which took 4.65 ns on the schematic.
Faster core stages close that row but put the search energy over its 12 pJ limit, and a tighter core
layout, with shorter sense and arm lines and smaller latch nodes, is the fix. The offset comes from the
latch itself, as the sensitivity sum above shows, and needs gain ahead of the regeneration.
