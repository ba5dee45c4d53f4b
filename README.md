# bohea-match: 16 x 16 current-race binary CAM on SKY130

bohea-match is a 16-word by 16-bit binary content-addressable memory macro for the template look-up of a
wearable biosignal processor. Every search compares a 16-bit key with all 16 stored words at once and
returns a match flag per word, the lowest matching address and a hit bit. It is built at transistor level
on the SKY130 kit's nfet_01v8 and pfet_01v8.

The macro senses its match lines by current race instead of precharge. Match lines start discharged,
search lines carry the key directly, and every row charges its match line from an equal cascode current
source. A missing row stays near ground through its conducting compare stack, while a matching row
charges. A replica line that always matches, charged by a row's source into two rows' load, rises at
half the row rate and trips a detector when it crosses the sense reference VREF (0.2 V); at that instant
a matching row sits near twice VREF. The trip fires a PMOS-input StrongARM latch in every row, which
compares its match line with its own sampled copy of VREF, and it also stops every source. No match line
swings rail to rail, and only the search lines whose key bit changes cost energy.

## Block diagram

```
 KEY[15:0] ──> sl_driver x16 ── SL/SLB ──┐     WDATA ─> cam_ctrl register ─> bl_driver x16 ── BL/BLB ─┐
                                         v                                                            v
 cam_ctrl ── WL ──> wl_driver x16 ────> cam_array: 16 x cam_row (16 x cam_cell, ML wire) ──── ML[15:0]
                                         replica_row x2 (always match, own SL pairs) ──────── RML
 IBIAS ─> bias_gen ── VBP, VBC ──> row_source x16, replica_source (a row's source) ──> ML, RML
 CLK, DONE ─> trip_detector (RML vs VREF, trip latch, phase gates, forced sense) ── MLRST, ARM, CHGB, SAE
                 └─> ctl_driver x4 across the rows        BIASEN ─> bias_gen
 VREF ─> sense_latch x16 (ML vs sampled VREF, StrongARM, NOR SR latch) ──> MATCH[15:0]
 SAE_R ─> sense_status (dummy latch at the far end) ──> DECIDED to the detector; DONE, flags latched
 MATCH, DONE ─> cam_ctrl priority encoder and status ──> ADDR[3:0], HIT, FORCED (registered)
 cam_core (drawn): bias_gen, trip_detector, replica_source, row_source and sense_latch of rows 0 and 1
```

The phase edges come straight from the CLK pin: the trip detector's own gates derive the match-line
reset, ARM and the source enable, so no controller delay sits in the race. If the flags are not latched
by the rising edge, the detector fires the sense itself at that edge, and the match-line reset waits for
the flags to be latched, so a short low phase, a missing VREF or a bias that has not woken yet never
corrupts the next search. A dummy latch at the far end of the sense line compares VREF with ground: once
it has decided either way, DECIDED lets the detector reset the match lines, and DONE rises only when it
decided a miss, which VREF in its range ensures. With VREF missing or below the dummy's threshold (22 mV
to 54 mV across the corners), DONE stays low and the search is flagged. Both hold through the high
phase and clear when the next search starts. The controller (rtl/cam_ctrl.sv) writes the word lines
through clock gates, registers the write data, registers ADDR and HIT, and registers NOT DONE as FORCED, which marks the
ADDR and HIT of that edge as invalid.

## Results

The macro's figures come from the extracted core (Magic, capacitance only) inside the schematic array,
the controller co-simulated in Icarus through ngspice's d_cosim, except where the table says schematic.
They are from `signoff run signoff/cam.toml` and `signoff run signoff/cam_core.toml` as `make check` runs
them (build/signoff/cam/report.json and build/signoff/cam_core/report.json), on the tree that this README
describes. That run is the fresh-clone run of .ci/run on commit bae629b (2026-12-23); the commits after it
change documents and add a row of the project's own to signoff/pending.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Function: wrong flags, address and hit bits, 1406 checks a run | 0 | 0 | tt | extracted core |
| Function at every corner | 0 | 0 | all five | extracted core |
| Search delay, search-line edge to last flag | 6 ns or less | 5.83 ns | ss_cold (worst) | extracted core |
| Search delay, stretch | 4 ns or less | 5.83 ns, not met | ss_cold | extracted core |
| Matched minus single-miss ML at the sense | 80 mV or more | 517 mV | ff_hot (worst) | extracted core |
| Latch offset sigma, untrimmed, 30 samples | 10 mV or less | 6.55 mV (mean +5.7 mV) on this bench's seeds, not met by the latch: its true sigma is 9.14 mV at tt and 10.47 mV at ff_hot (sensitivity sum), and the same bench at ff_hot gave 10.8 mV on another seed set | tt | schematic latch on a real row |
| Core latch offset sigma, 30 samples | 10 mV or less | 9.1 mV (7.5 mV at tt) | ff_hot (worst) | extracted core |
| Core latch offset sigma of row 1, 30 samples | 10 mV or less | 11.5 mV, not met | ff_hot | extracted core |
| Energy per search, analog supply | 12 pJ or less | 11.79 pJ | tt, 50 MHz | extracted core |
| Energy per search, stretch | 6 pJ or less | 11.79 pJ, not met | tt | extracted core |
| Standby current, clock stopped | 10 uA or less | 0.29 uA | ff_hot | extracted core |
| Model delay against transistors | within 15% | -0.56% (4.07 ns against 4.09 ns) | ff_hot (worst) | model fitted from block decks of the extracted core |
| Controller testbench failures, 496 checks | 0 | 0, with the search with VREF at 0 V flagged | | RTL on the model |
| Controller outputs unknown after start-up | 0 | 0 | | RTL on the model |
| Flow setup slack, slow and fast, 5% derate | 0 ns or more | 0.165 ns | slow | controller flow |
| Flow hold slack, slow and fast, 5% derate | 0 ns or more | 0.147 ns | slow | controller flow |
| Flow violations after routing | 0 | 0 | | controller flow |

Rows of the project's own, on the same runs:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Every flag, FORCED, ADDR and HIT of the search bench, forced sense reads its match lines | 0 | 0 | all five |
| DONE after the last MATCH edge | 0 ns or more | 0.24 ns (ff_hot) to 0.71 ns | all five |
| Slowest decision, mean plus 3 sigma, 10 samples | 6 ns or less | 6.09 ns, not met | ss_cold |
| Its margin, mean minus 3 sigma | 80 mV or more | 496 mV | ss_cold |
| Its DONE lead, mean minus 3 sigma | 0 ns or more | 0.56 ns | ss_cold |
| Searches after a gated IBIAS source, right or flagged | 0 wrong | 0, the first 2 flagged | all five |
| Search delay of the search bench with slow devices at 85 C | 6 ns or less | 5.93 ns | ss, 85 C |
| DONE lead of the one-search deck with slow devices at 85 C | 0 ns or more | 0.59 ns | ss, 85 C |

The core is drawn by layout/cam_core.tcl: 136.8 um x 73.1 um, DRC clean in the kit's KLayout deck and in
Magic's full rules, and LVS clean against spice/cam_core.spice and its blocks (doc/cam_core_layout.md).
The wake-up after a gated IBIAS source takes 2 cycles at every corner, and those two searches are flagged
by FORCED; with the source on, the bias input draws 9.97 uA from the IBIAS pin in standby (ff_hot), which
the standby row, read on VDDA, does not count. The sense latch's input-referred noise is an estimate from
.noise (benches/blocks/latch_noise_tb.sp), 1.1 mV rms at tt and 1.4 mV at ss_cold, beside an offset sigma
of about 9 to 10.5 mV (sensitivity sum). Rows not met, with their attempts, and parts not built yet stand
in signoff/pending.

Four planted faults, each a patch that signoff applies to a copy of the project (tests/faults), were
caught in that run. The sense latch with its tail device at the status dummy's quarter width (the core
is redrawn from the patched netlist, so LVS still matches) took the slowest decision with slow devices
at 85 C to 6.40 ns. Its other entry, on DONE's lead at that point, no longer catches it, since DONE now
comes 0.08 ns after the slipped rows' last flag, and stands in signoff/pending as a listed miss. The
replica source with its mirror devices at the enable switch's width, which slows the replica rate that
the model fits, took the slowest decision there to 6.63 ns. A word-line enable registered at the rising
edge instead of latched gave 162 failures in the controller testbench, and a missing via on the core's
reference line failed LVS of cam_core.

The co-simulated controller answers through bridges of 0.2 ns in every bench, while the flow gives
CLK-to-output delays of up to 1.7 ns at its slow corner (word lines 0.84 ns, BLD 1.66 ns, ADDR, HIT and
FORCED 1.6 ns). The benches keep 0.2 ns, because those outputs drive only the write path and the system:
the race takes its edges from CLK through the trip detector, and a write still has the rest of the high
phase after BLD settles. A function run at ss_cold with bridges of 1.7 ns (`tools/spice_run` on a copy of
benches/function.sp, 2026-12-22) gave 0 wrong bits in 1406 checks.

The datasheet, doc/datasheet.md, gives the pins, the timing, every figure at each corner with its source,
the VREF range, the energy and standby split by block and the controller's size.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | High phase restores and writes, low phase searches; a stopped clock is held low (held high, the bias and detector draw about 90 uA) |
| WE, WADDR[3:0], WDATA[15:0] | in | Sampled at the rising edge; the addressed word is written in that high phase |
| KEY[15:0] | in | Into the search-line drivers; changes at the falling edge |
| IBIAS | in | 10 uA sunk into the macro, also while the clock is stopped; after the source has been gated off, the first two searches are flagged as forced |
| VREF | in | Sense reference, 0.20 V, decoupled on chip by 2 pF |
| MATCH[15:0] | out | Latched flags, valid from the search delay after the falling edge to the next sense; timed into 5 fF each, the benches' load |
| DONE | inside the macro | Flags-latched status from the analog array to the controller, which registers its inverse as FORCED; timed into the controller's input alone, with 2 fF of wire |
| ADDR[3:0], HIT | out | Lowest matching row and any match, registered at the rising edge after the search |
| FORCED | out | Registered with ADDR and HIT: 1 when the flags were not latched by that rising edge, so ADDR and HIT are invalid |
| VDDA, VDDD, VSS | supply | Analog blocks on VDDA, controller on VDDD, 1.62 to 1.98 V |

## Setting up and running

The project needs these tools, which the machine image carries: ngspice 45 with d_cosim, Icarus Verilog
13, Magic and Netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3,
make, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. The datasheet's plots
(tools/plots.py, outside CI) also need matplotlib from PyPI. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that all that failed stands in signoff/pending.

```
make sim         # the whole macro at typical: every search with its flags, address and hit
make logic       # the controller's testbench and reset test on the macro model, in Icarus
make flow        # the controller through the kit's stock OpenROAD flow into build/flow
make layout      # draws cam_core in Magic into build/layout/ (make layout-png redraws its picture)
make check       # builds from source, runs the short tests and signoff on both configurations
make crossings   # block benches at the crossings of the supply and temperature ranges (doc/crossings.md)
make offset-sigma  # the sense latch's true offset sigma, a sensitivity sum over every device (ss_cold is refused, see the datasheet)
```

The model bench fits the real-valued model at one corner and times it against the search bench, with
`signoff sim signoff/cam.toml model --corner ss_cold`; doc/model.md describes the model and its fits.

tools/spice_run runs one deck at one corner outside signoff; for the macro's decks it draws and extracts
the core first, so a hand run simulates what signoff simulates, and with --schematic-core it runs them on
the core's schematic instead. The search bench also prints the lowest matched match line at the sense
(matched_ml_mv) and the bias lines at the start of the race against their settled values (vbp_step_mv,
vbc_step_mv), which no row holds yet. `make check` runs signoff on the macro's
configuration and on the core's side by side (tools/run_signoff takes the job counts from the cores and
the memory); .ci/run calls it and prints signoff/pending, each stage's time and the CPU time.

On a fresh clone of commit bae629b with 8 cores and an empty HOME (2026-12-23), .ci/run took 27 minutes
of wall time and 187 CPU minutes (184 user, 3 system): the short tests 3.1 minutes, then both
configurations side by side, the macro's on 6 jobs and the core's on 2 (24 minutes). That is over the
150 CPU minutes aimed at. The CPU time of a run moves with the machine's load: the model bench's search
took 258 to 290 s of CPU in this run, 219 to 231 s when its five corners ran alone on the same machine
the same day, and 193 to 209 s in runs of 2026-12-22. The row search_delay_slow_hot adds one search run
of about 4 minutes to the 141 CPU minutes of the run on commit c1d7f1f. On a 2-core machine it would
take about 95 minutes; that is an estimate from the CPU time, not a run. Two ways to shorten it failed
and were taken back (the notes on the sign-off job counts and on the core offset bench's length).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; cam_row, cam_array, replica_row, cam_core and cam_analog are written by tools/gen_netlists.py |
| layout/ | cam_core.tcl, the Magic script that draws the core, and core_bias.tcl, which it sources for the bias generator and the detector |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-valued model of the macro, cam_macro.sv, and search_tb.sv, which plays a bench's pins on it |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow (flow/run) |
| benches/ | the sign-off decks, their stimulus generator benches/gen_benches.py, benches/measure.py, which reads the decks' waveforms, and the model bench with its fits (model_bench.py, model_fit.py) and block decks |
| benches/blocks/ | short benches of single blocks, the latch noise estimate and the missing-VREF bench |
| benches/logic/ | the controller's self-checking testbench and reset test on the model (model/cam_macro.sv) |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| tests/ | short tests of the measurements and benches; tests/cases holds their inputs, tests/faults the planted faults |
| tools/ | the netlist generator, the run scripts, the controller and flow benches, the crossings runner, the VREF sweep, the energy split and the datasheet's plots and tables |
| doc/ | the datasheet, the design review table, the core's layout, the model, the crossings record and the notes on design failures |

The leaf blocks in signoff/cam.toml are simulated from spice/, and cam_core from its extracted layout; the
decks include the levels above them.
