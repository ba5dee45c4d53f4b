# Real-valued model of the macro

model/cam_macro.sv models cam_analog, the analog part of the macro, in behavioural SystemVerilog that
Icarus runs. It stores the words from the word and bit lines, takes the key through the search-line
drivers, races the match lines and the replica line, and fires the latches and the status as the trip
detector does. The controller's testbench (benches/logic/) runs the RTL of cam_ctrl on it with the
design values. The model bench fits the same model at each corner from block decks and times it against
the transistor search bench, which is the specification's row on model delay (within 15%).

## Equations

Every match line obeys C_ML dV/dt = I_ROW - V n / R_STACK, where n is the number of missing bits of its
row (an unknown stored or search-line bit counts as missing). The model steps each line by the exact
solution of that equation every 5 ps, and a matched row's source stops at v_max. The replica line
charges at replica_ratio times a row's rate from d_start after the falling edge. When it crosses VREF
plus det_offset, the sense fires d_det later, the sources stop, and each latch compares its match line
with VREF plus latch_offset. For an input x the flag changes after

    d + tau_latch ln(dv_latch / |x|)

where d is d_latch for a rising flag and d_latch_fall for a falling one. The status marks the flags
decided d_status after the slowest decision and clears d_clear after the falling edge. DONE follows it
only when VREF is above v_status, the status dummy's own threshold, so a search with VREF missing is
flagged as forced. A rising edge that finds the sense not yet fired forces it after d_forced, and the
match lines are discharged d_reset after CLK rises with the flags decided. A search line follows its KEY bit after d_sl when the bit rises and d_sl_fall when it falls, and
both delays are inertial.

## Parameters

The model keeps its ports and reads every parameter from a plusarg of the same name (+i_row=1.67e-05).
SI units are used except for delays, which are in ns. The defaults are design values.

| Plusarg | Unit | Default | Fitted from |
|---|---|---|---|
| i_row | A | 16e-6 | race deck: current of a row missing one bit, through its meter, over the 0.5 ns before the replica trips |
| c_ml | F | 62e-15 | i_row over a matched row's slope from 0.1 to 0.3 V |
| r_stack | ohm | 3e3 | level of the row missing one bit over its current |
| replica_ratio | | 0.5 | replica's slope from 0.05 to 0.15 V over the matched row's slope |
| d_start | ns | 0.30 | the replica's line, with that slope, through its VREF crossing, back to 0 V, from the CLK source's mid-swing |
| d_sl, d_sl_fall | ns | 0.30 | column deck: KEY source's mid-swing to the later of SL and SLB, rising and falling key |
| d_det | ns | 0.60 | replica at VREF to SAE_R at mid-swing |
| d_latch, d_latch_fall, tau_latch | ns | 0.50, 0.50, 0.05 | flags of rows 0 and 1 after SAE_R, by least squares with one tau for both edges |
| dv_latch | V | 0.10 | the input at which the latch delays are stated, not fitted |
| d_forced | ns | 0.30 | CLK rise to SAE_R in the race deck's forced search |
| d_status | ns | 0.10 | DONE after the last flag of rows 0 and 1, the thinnest lead |
| d_clear | ns | 0.30 | CLK fall to DONE at mid-swing |
| d_reset | ns | 0.50 | CLK rise to a matched row at half its level |
| v_status | V | 0.04 | not fitted: the status dummy's threshold, 22 mV (ss_cold) to 54 mV (ff_hot) in benches/blocks/status_threshold_tb.sp |
| v_max, det_offset, latch_offset | V | 1.0, 0, 0 | not fitted, see below |

d_sl_fall and d_latch_fall are the model's two additions to its first interface. Both default to the
value of their rising twin, so a bench that gives neither sees the earlier behaviour.

Three parameters keep their design values. A matched row of the model reaches VREF / replica_ratio plus
d_det times its rate by the sense, 0.65 to 0.71 V at the five corners, so v_max at 1.0 V never acts. The
detector's offset cannot be told apart from its delay at one replica slope, and the macro has one slope
per corner, so it stays in d_det, which is taken from the replica's real crossing of VREF. The latch
input x is read against each latch's own sampled reference. The latch's systematic offset, +6.1 mV at tt
in the offset bench, would move a flag by tau_latch ln(100 / 94), under 10 ps, at the 100 mV and more
that a timed search gives.

## The model bench

`signoff sim signoff/cam.toml model --corner tt` runs benches/model_bench.py once for the corner. It
writes its decks into $SIGNOFF_DIR with the corner's header and netlist, leaving out the project's copy of
every cell that the netlist holds, as signoff does for a deck. The extracted cam_core comes from the
netlist, and the leaf cells from spice/. Two simulations run at once: the search bench in one slot, and
the column and race decks one after the other in the other.

The column deck (benches/model_column.sp) drives one key bit through its search-line driver into a column
of 16 cells with bit 0 of the search bench's words and 10.3 fF of wire on each line. The race deck
(benches/model_race.sp) is the macro with rows 0 and 1 alone in its array: the drawn core, the four
control-line drivers and the wire along the latch column, the replica rows, the status dummy, and the
sources and latches of rows 2 to 15 with their match lines at ground, fed by the harness's own VREF and
IBIAS sources. Row 1 holds row 0's word with bit 0 flipped. After a search that settles the bias, each row
flags a match, row 0 then falls at one missing bit and row 1 at fifteen, and the last search is forced.
benches/gen_benches.py writes both decks, the race deck's cycle table and the model's copy of the search
bench's pins (benches/search_model_stim.txt).

The fitted parameters are written to model_parameters.txt in $SIGNOFF_DIR. model/search_tb.sv plays the
search bench's pins on the model, with every edge at the middle of its source's swing, preloads the words
and the stopped state, and logs each search-line, flag and status edge. The bench turns the log into a
waveform file and takes delay_ns from it with the search figures' own function (the last MATCH edge minus
the last search-line edge, worst of the timed searches and the one after the forced search). The
transistor delay comes from the search bench's run through `measure.search`. The bench prints
delay_error_pct, 100 (model - transistor) / transistor, signed, then both delays, the parameters and
the CPU time of the run.

The model applies the drawn latch's law to all 16 rows, while the macro's rows 2 to 15 have schematic
latches that decide 0.3 to 0.4 ns sooner at tt. The slowest flag of the search bench comes from rows 0 and
1 in the model and in the transistors, so delay_ns is unaffected, but a search in which only rows 2 to 15
change reads later in the model (cycle 1: 5.68 ns against 5.11 ns at ss_cold).

## Results

Runs of `signoff sim signoff/cam.toml model -j 5` on 23 December 2026, five corners side by side on 8
cores, on the tree of the README's sign-off run (commit bae629b, which gave the same delays and fits):

| Corner | Model delay | Transistor delay | Error | Search bench CPU | Block decks CPU | Whole run CPU |
|---|---|---|---|---|---|---|
| tt | 4.757 ns | 4.767 ns | -0.22% | 219 s | 57 s | 278 s |
| ss_cold | 5.817 ns | 5.826 ns | -0.15% | 226 s | 57 s | 285 s |
| ff_hot | 4.069 ns | 4.092 ns | -0.56% | 231 s | 52 s | 285 s |
| sf_hot | 5.265 ns | 5.282 ns | -0.32% | 222 s | 55 s | 279 s |
| fs_cold | 5.282 ns | 5.271 ns | +0.21% | 223 s | 56 s | 282 s |

The whole run adds the controller's and the model's compiles and the model's run, a few seconds.

Fitted parameters, delays in ns:

| Parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| i_row (uA) | 16.74 | 15.54 | 17.41 | 15.85 | 15.94 |
| c_ml (fF) | 77.6 | 80.1 | 73.6 | 73.1 | 80.4 |
| r_stack (kohm) | 4.51 | 5.44 | 4.08 | 5.00 | 5.11 |
| replica_ratio | 0.575 | 0.567 | 0.583 | 0.587 | 0.559 |
| d_start | 0.989 | 1.132 | 0.858 | 1.140 | 1.084 |
| d_sl | 0.200 | 0.287 | 0.154 | 0.228 | 0.243 |
| d_sl_fall | 0.232 | 0.360 | 0.168 | 0.281 | 0.273 |
| d_det | 1.503 | 1.859 | 1.287 | 1.680 | 1.605 |
| d_latch | 0.852 | 1.332 | 0.626 | 1.134 | 1.052 |
| d_latch_fall | 0.877 | 1.311 | 0.650 | 1.123 | 1.053 |
| tau_latch | 0.103 | 0.117 | 0.077 | 0.132 | 0.109 |
| d_forced | 0.881 | 1.292 | 0.662 | 1.078 | 1.068 |
| d_status | 0.391 | 0.708 | 0.253 | 0.514 | 0.482 |
| d_clear | 0.793 | 1.264 | 0.559 | 0.962 | 0.985 |
| d_reset | 0.713 | 1.041 | 0.540 | 0.825 | 0.910 |
