# bohea-match: 16 x 16 current-race binary CAM on SKY130

bohea-match is a 16-word by 16-bit binary content-addressable memory macro for the template look-up of a
wearable biosignal processor. Every search compares a 16-bit key with all 16 stored words at once and
returns a match flag per word, the lowest matching address and a hit bit. It is built at transistor level
on the SKY130 kit's nfet_01v8 and pfet_01v8.

The macro senses its match lines by current race instead of precharge. Match lines start discharged,
search lines carry the key directly, and every row charges its match line from an equal cascode current
source. A missing row stays near ground through its conducting compare stack, while a matching row
charges. A replica row that always matches charges at half the row rate and trips a detector when it
crosses the sense reference VREF (0.2 V); at that instant a matching row sits near twice VREF. The trip
fires a PMOS-input StrongARM latch in every row, which compares its match line with its own sampled copy
of VREF, and it also stops every source and the bias. No match line swings rail to rail, and only the
search lines whose key bit changes cost energy.

## Block diagram

```
 KEY[15:0] ──> sl_driver x16 ── SL/SLB ──┐     WDATA ─> cam_ctrl register ─> bl_driver x16 ── BL/BLB ─┐
                                         v                                                            v
 cam_ctrl ── WL ──> wl_driver x16 ────> cam_array: 16 x cam_row (16 x cam_cell, ML wire) ──── ML[15:0]
                                         replica_row (always matches, own SL pair) ────────── RML
 IBIAS ─> bias_gen ── VBP, VBC ──> row_source x16, replica_source (half current) ──> ML, RML
 CLK, FORCE ─> trip_detector (RML vs VREF, TRIP latch, phase gates) ── MLRST, ARM, CHGB, SAE
                 └─> ctl_driver x4 across the rows        BIASEN ─> bias_gen
 VREF ─> sense_latch x16 (ML vs sampled VREF, StrongARM, NOR SR latch) ──> MATCH[15:0]
 MATCH ─> cam_ctrl priority encoder ──> ADDR[3:0], HIT (registered)
 cam_core (the unit to be drawn): bias_gen, trip_detector, row_source and sense_latch of rows 0 and 1
```

The phase edges come straight from the CLK pin: the trip detector's own gates derive the match-line
reset, ARM and the source enable, so no controller delay sits in the race. The controller
(rtl/cam_ctrl.sv) writes the word lines through clock gates, registers the write data, raises FORCE when
the replica has not tripped by the rising edge, and registers ADDR and HIT.

## Results

Every figure below comes from the schematic (transistors, no layout yet) with estimated wire loads,
the controller co-simulated in Icarus through ngspice's d_cosim.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Function: wrong flags, address and hit bits, 1406 checks a run | 0 | 0 | tt | schematic |
| Function at every corner | 0 | 0 | all five | schematic |
| Search delay, search-line edge to last flag | 6 ns or less | 4.77 ns | ss_cold (worst) | schematic |
| Search delay, stretch | 4 ns or less | 4.77 ns, not met | ss_cold | schematic |
| Matched minus single-miss ML at the sense | 80 mV or more | 526 mV | fs_cold (worst) | schematic |
| Latch offset sigma, untrimmed | 10 mV or less | 5.1 mV | tt, 30 samples | schematic |
| Energy per search, analog supply | 12 pJ or less | 10.9 pJ | tt, 50 MHz | schematic |
| Energy per search, stretch | 6 pJ or less | 10.9 pJ, not met | tt | schematic |
| Standby current, clock stopped | 10 uA or less | 0.19 uA | ff_hot | schematic |
| Model delay against transistors | within 15% | none, the model is not built | | |

These figures come from `signoff run signoff/cam.toml` (build/signoff/cam/report.json), which runs the
decks in benches/ at every corner of the row. The search bench at each corner, run with
`tools/spice_run benches/search.sp CORNER` on the same decks and models, gives the following, with the
latch input after the kick printed for the record:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Search delay (ns) | 4.28 | 4.77 | 3.99 | 4.60 | 4.43 |
| ML margin at the sense (mV) | 582 | 549 | 625 | 641 | 526 |
| Latch input after the kick (mV) | 167 | 134 | 245 | 138 | 142 |

Rows without a figure, and parts not built yet, are listed with their reasons in signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | High phase restores and writes, low phase searches; a stopped clock is held low |
| WE, WADDR[3:0], WDATA[15:0] | in | Sampled at the rising edge; the addressed word is written in that high phase |
| KEY[15:0] | in | Into the search-line drivers; changes at the falling edge |
| IBIAS | in | 10 uA sunk into the macro |
| VREF | in | Sense reference, 0.20 V, decoupled on chip by 2 pF |
| MATCH[15:0] | out | Latched flags, valid from the search delay after the falling edge to the next sense |
| ADDR[3:0], HIT | out | Lowest matching row and any match, registered at the rising edge after the search |
| VDDA, VDDD, VSS | supply | Analog blocks on VDDA, controller on VDDD, 1.62 to 1.98 V |

## Setting up and running

The project needs these tools, which the machine image carries: ngspice 45 with d_cosim, Icarus Verilog
13, Python 3, make, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands in signoff/pending.

```
make sim      # the whole macro at typical: every search with its flags, address and hit
make check    # builds from source, runs the short tests and signoff run on every configuration
```

`make sim` takes about 12 minutes on one core. `make check` runs the benches of every corner side by
side and takes about ten minutes on 8 cores; .ci/run calls it, and prints signoff/pending and the time
of each stage.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; cam_row, cam_array, replica_row, cam_core and cam_analog are written by tools/gen_netlists.py |
| rtl/ | the controller in SystemVerilog |
| benches/ | the sign-off decks, their stimulus generator benches/gen_benches.py, and benches/measure.py, which reads the decks' waveforms |
| benches/blocks/ | short benches of single blocks |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | short tests of the measurements and benches; tests/cases holds their inputs |
| doc/ | the design review table and the notes on design failures |

The leaf blocks in signoff/cam.toml are simulated from spice/; the decks include the levels above them.
