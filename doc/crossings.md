# Crossings of the supply and temperature ranges

The sign-off corners pair slow devices with -20 C, 1.62 V and heavy passives, and fast devices with
85 C, 1.98 V and light passives. The specification's ranges (1.62 to 1.98 V, -20 to 85 C) allow other
crossings, so before the corners count as closed we run the shortest bench of each block once at each
of them. None of these runs is part of sign-off or CI.

`make crossings` builds the controller and runs every bench at every crossing through tools/spice_run,
two simulations at a time. The run below took 19 minutes; it rewrites the Results section below. Each
run keeps its folder in build/run, named after the deck and the crossing, and the figures of the whole
run go to build/crossings/results.json. A run that does not simulate, prints an error or a failed
measure, leaves out a figure or prints one that does not read as a number fails, as does a measure
that refuses its waveforms.

## Crossings

tt runs with the crossings as a reference. Wire scales the estimated wire loads, and R and C is the
kit's passive corner, which also sets the MIM capacitors.

| Name | Devices | Temperature | Supply | Wire | R and C | Why |
|---|---|---|---|---|---|---|
| tt | tt | 27 C | 1.8 V | 1.0 | typical | Typical reference |
| ss_cold | ss | -20 C | 1.62 V | 1.14 | high | Slow and cold at the low supply, the same as the sign-off corner ss_cold |
| ss_cold_hv | ss | -20 C | 1.98 V | 1.14 | high | Slow and cold at the high supply |
| ff_hot_lv | ff | 85 C | 1.62 V | 0.87 | low | Fast and hot at the low supply |
| ss_cold_hv_rclow | ss | -20 C | 1.98 V | 0.87 | low | Slow devices with light passives, where the status lead over the last flag was smallest when the crossings were chosen (0.079 ns against 0.107 to 0.130 ns, schematic core) |
| ff_cold_hv_rchigh | ff | -20 C | 1.98 V | 1.14 | high | Fast devices with heavy passives, where the status lead and the match-line margin are smallest (0.075 ns and 616 mV) |

For the two pairings of passives against devices we ran the one-search bench of the whole macro at
all four points of temperature and supply, and took the point where the figure nearest its limit is
worst. That figure is the status lead, the time from the last MATCH edge to the rise of DONE, which
must stay positive. The search delay keeps at least 1.8 ns from its limit and the margin at least
530 mV. At 85 C and 1.98 V the fast pairing's lead is 0.076 ns, the same as at -20 C within a
picosecond, and the smaller margin at -20 C decided it. The last table of the results shows all four points of each pairing on
every run, so a design change that moves the worst point shows up there.

We read the trend as the status dummy's narrow tail costing it least against the rows at 1.98 V,
where every tail has the most overdrive. We have not checked that reading with a bench of its own.

## Benches

| Bench | Deck | Blocks |
|---|---|---|
| cam_cell | benches/blocks/cam_cell_tb.sp | cam_cell, written and searched through the bit-line, search-line and word-line drivers |
| sense_latch | benches/blocks/sense_latch_tb.sp | sense_latch, two rows through two searches |
| frontend | benches/blocks/frontend_tb.sp | bias_gen, row_source, replica_source, trip_detector, and sense_status as the source of DONE |
| cam_ctrl | benches/blocks/cam_ctrl_tb.sp | cam_ctrl, co-simulated through d_cosim (needs `make rtl`) |
| search_mc | benches/search_mc.sp and the search measure | sl_driver, bl_driver, wl_driver, ctl_driver, sense_status and the replica row, in one search of the whole macro |

Each bench is judged against its own checks and against the specification's rows where they apply,
as listed under each bench in the results. The limits on levels that follow the supply are written
as fractions of VDD.

Two block benches had to be brought up to date first.

- The trip detector lost its FORCE and TRIP pins and gained DONE. The front-end bench now takes DONE
  from a sense_status on its buffered SAE and ARM lines, loaded like the macro's DONE line and fed from
  a supply of its own so that its standby current reads apart. Each trip is read at SAE. The bench
  also prints how long DONE follows the trip, how long before the next rising edge it comes (if it
  came after, that edge would force a sense), how soon the match-line reset follows the edge, and the
  match line left after the reset.
- The replica source now has two units, so the front-end bench gives the replica two rows' load.
  With one row's load it charged at about 0.7 of the row rate, and the matched line sat at 0.39 V
  at the trip. It now sits at 0.60 V there at tt, as the sense latch bench assumes.
- The cell bench's flip time measure failed at every corner, because a parameter expression does not
  evaluate inside .control. It now takes half the supply from the run.

The summary table gives each run's verdict and its binding figure, the check with the least headroom
as a fraction of its limit. A check whose limit is zero uses a scale of its own instead: 1 ns for the
status lead, the 10 ns low phase for DONE before the rising edge, and 80 mV for the signs of the latch
inputs. Counts, written levels and rail levels bind only when they fail.

## What these runs leave out

- The cell bench has no wire or MIM load, so ss_cold_hv and ss_cold_hv_rclow give it the same figures.
- The controller is RTL at zero delay behind the d_cosim bridges, so a crossing changes only its pin
  levels. Its timing at the crossings waits for the stock flow, an open item of sign-off.
- Every run is at nominal devices, without mismatch samples. Sign-off draws mismatch for the one-search
  bench at ss_cold alone.
- The front end's standby figure is printed but not judged. The specification's standby row is the
  whole macro's at ff_hot, and the standby bench is not one of these.
- The drivers, the status latch and the replica row have no bench of their own and are covered only
  through the one search.

## Results

<!-- results of make crossings: everything down to the end mark is rewritten by it -->

Made by `python3 tools/crossings.py -j 2` on commit ab40eec, run from 2026-12-22 16:21:03 to 2026-12-22 16:39:34 UTC.

| Bench | tt | ss_cold | ss_cold_hv | ff_hot_lv | ss_cold_hv_rclow | ff_cold_hv_rchigh |
|---|---|---|---|---|---|---|
| cam_cell | pass, ml_miss = 0.04731 | pass, ml_miss = 0.05774 | pass, ml_miss = 0.04608 | pass, ml_miss = 0.04967 | pass, ml_miss = 0.04608 | pass, ml_miss = 0.033 |
| sense_latch | pass, miss_input_mv = -169 | pass, miss_input_mv = -175.4 | pass, miss_input_mv = -162.9 | pass, miss_input_mv = -172.6 | pass, miss_input_mv = -174.8 | pass, miss_input_mv = -169.5 |
| frontend | pass, done_before_rise_ns = 4.938 | pass, done_before_rise_ns = 3.653 | pass, done_before_rise_ns = 4.913 | pass, done_before_rise_ns = 4.996 | pass, done_before_rise_ns = 5.177 | pass, done_before_rise_ns = 5.641 |
| cam_ctrl | pass, failures = 0 | pass, failures = 0 | pass, failures = 0 | pass, failures = 0 | pass, failures = 0 | pass, failures = 0 |
| search_mc | pass, delay_ns = 4.777 | pass, delay_ns = 5.818 | pass, delay_ns = 4.719 | pass, delay_ns = 4.81 | pass, delay_ns = 4.622 | pass, done_lead_ns = 0.2813 |
| vref_missing | pass, sae_in_restore_v = 0.0003044 | pass, sae_in_restore_v = 0.0002037 | pass, sae_in_restore_v = 0.0003718 | pass, sae_in_restore_v = 0.0002184 | pass, sae_in_restore_v = 0.0003979 | pass, sae_in_restore_v = 0.0003578 |

### cam_cell

Blocks: cam_cell, bl_driver, sl_driver, wl_driver. Deck benches/blocks/cam_cell_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/cam_cell_tb.sp CROSSING
```

Checks:

- d_after_write1 >= 0.9 x VDD (bench: a 1 is written)
- d_after_write0 <= 0.1 x VDD (bench: a 0 is written)
- ml_miss <= 0.2 (bench: one conducting stack holds ML below VREF)
- ml_match >= 0.4 (bench: a matched ML charges past twice VREF)
- t_flip_ns >= 0 (bench: the cell flips after its word line)

| Crossing | VDD | Temp | d_after_write1 | d_after_write0 | ml_match | ml_miss | t_flip_ns | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.8 | 1.951e-07 | 1.461 | 0.04731 | 0.1212 | pass |
| ss_cold | 1.62 | -20 | 1.62 | 1.867e-07 | 1.457 | 0.05774 | 0.2053 | pass |
| ss_cold_hv | 1.98 | -20 | 1.98 | 2.358e-08 | 1.456 | 0.04608 | 0.122 | pass |
| ff_hot_lv | 1.62 | 85 | 1.62 | 1.471e-07 | 1.467 | 0.04967 | 0.1192 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 1.98 | 2.358e-08 | 1.456 | 0.04608 | 0.122 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 1.98 | -4.223e-09 | 1.456 | 0.033 | 0.07892 | pass |

### sense_latch

Blocks: sense_latch. Deck benches/blocks/sense_latch_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/sense_latch_tb.sp CROSSING
```

Checks:

- errors <= 0 (bench: flags right and held)
- match_input_mv >= 0 (bench: matched input keeps its sign at the decision)
- miss_input_mv <= 0 (bench: missed input keeps its sign at the decision)
- match_a1 >= 0.9 x VDD (bench: latch resolved)
- hold_a1 >= 0.9 x VDD (bench: latch resolved)
- match_b2 >= 0.9 x VDD (bench: latch resolved)
- hold_b2 >= 0.9 x VDD (bench: latch resolved)
- match_b1 <= 0.1 x VDD (bench: latch resolved)
- hold_b1 <= 0.1 x VDD (bench: latch resolved)
- match_a2 <= 0.1 x VDD (bench: latch resolved)
- hold_a2 <= 0.1 x VDD (bench: latch resolved)

| Crossing | VDD | Temp | errors | delay_ns | regen_ns | match_input_mv | miss_input_mv | kick_mv | supply_ua | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0 | 0.4717 | 0.2306 | 445 | -169 | -16.3 | 8.157 | pass |
| ss_cold | 1.62 | -20 | 0 | 0.6967 | 0.3867 | 375.6 | -175.4 | -33.42 | 6.604 | pass |
| ss_cold_hv | 1.98 | -20 | 0 | 0.4469 | 0.2135 | 373.2 | -162.9 | -9.11 | 8.925 | pass |
| ff_hot_lv | 1.62 | 85 | 0 | 0.4953 | 0.2429 | 535.3 | -172.6 | -22.24 | 7.511 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 0 | 0.4397 | 0.2138 | 523.1 | -174.8 | -20.9 | 8.785 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 0 | 0.3398 | 0.1653 | 376.2 | -169.5 | -2.147 | 9.039 | pass |

### frontend

Blocks: bias_gen, row_source, replica_source, trip_detector, with sense_status on the sense line. Deck benches/blocks/frontend_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/frontend_tb.sp CROSSING
```

Checks:

- ml_margin_at_trip_mv >= 80 (spec: match-line margin at least 80 mV)
- done_before_rise_ns >= 0 (bench: status latched before the rising edge)
- ml_reset_mv <= 20 (bench: ML reset below a tenth of VREF)

| Crossing | VDD | Temp | replica_cross_ns | detector_delay_ns | trip_after_clk_ns | done_before_rise_ns | ml_margin_at_trip_mv | ml_reset_mv | row_current_ua | row_current_at_1v1_ua | vbc_wake_ns | standby_na | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 2.764 | 0.8576 | 3.622 | 4.938 | 523.1 | 0.06006 | 13.47 | 13.15 | 6.352 | 284.1 | pass |
| ss_cold | 1.62 | -20 | 3.041 | 0.9988 | 4.04 | 3.653 | 524.4 | 0.07025 | 12.75 | 12.64 | 7.248 | 254.7 | pass |
| ss_cold_hv | 1.98 | -20 | 2.771 | 0.8748 | 3.646 | 4.913 | 525.4 | 0.05228 | 14.2 | 14.15 | 6.972 | 264.2 | pass |
| ff_hot_lv | 1.62 | 85 | 2.752 | 0.8289 | 3.581 | 4.996 | 515.1 | 0.06843 | 12.53 | 11.78 | 5.705 | 734.6 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 2.672 | 0.8628 | 3.534 | 5.177 | 534.3 | 0.05129 | 14.09 | 14 | 6.486 | 268.1 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 2.58 | 0.7032 | 3.283 | 5.641 | 509.4 | 0.03563 | 14.85 | 14.06 | 6.286 | 237.7 | pass |

### cam_ctrl

Blocks: cam_ctrl through d_cosim. Deck benches/blocks/cam_ctrl_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/cam_ctrl_tb.sp CROSSING
```

Checks:

- failures <= 0 (bench: word lines, bit-line data, FORCED, ADDR and HIT)

| Crossing | VDD | Temp | failures | wl6_rise_ns | wl5_fall_ns | bld_rise_ns | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0 | 0.258 | 0.258 | 0.258 | pass |
| ss_cold | 1.62 | -20 | 0 | 0.258 | 0.2616 | 0.258 | pass |
| ss_cold_hv | 1.98 | -20 | 0 | 0.258 | 0.258 | 0.258 | pass |
| ff_hot_lv | 1.62 | 85 | 0 | 0.258 | 0.2616 | 0.258 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 0 | 0.258 | 0.258 | 0.258 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 0 | 0.258 | 0.258 | 0.258 | pass |

### search_mc

Blocks: sl_driver, bl_driver, wl_driver, ctl_driver, sense_status, replica row, in the whole macro. Deck benches/search_mc.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/search_mc.sp CROSSING
SIGNOFF_VDD=<supply of the crossing> python3 benches/measure.py search --cases tests/cases/search_mc_cycles.txt --dir build/run/search_mc-CROSSING
```

Checks:

- delay_ns <= 6 (spec: search delay at most 6 ns)
- margin_mv >= 80 (spec: match-line margin at least 80 mV)
- errors <= 0 (spec: flags, FORCED, ADDR and HIT right)
- done_lead_ns >= 0 (project row: status rises after the last flag)
- kick_mv >= 0 (bench: latch input keeps its sign after the kick)

| Crossing | VDD | Temp | delay_ns | margin_mv | kick_mv | done_lead_ns | errors | checks | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 4.777 | 732.3 | 104.5 | 0.3326 | 0 | 22 | pass |
| ss_cold | 1.62 | -20 | 5.818 | 750.2 | 96.91 | 0.6289 | 0 | 22 | pass |
| ss_cold_hv | 1.98 | -20 | 4.719 | 708.3 | 102.8 | 0.3801 | 0 | 22 | pass |
| ff_hot_lv | 1.62 | 85 | 4.81 | 767.4 | 104.7 | 0.2773 | 0 | 22 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 4.622 | 755.8 | 107.8 | 0.2653 | 0 | 22 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 3.888 | 671.1 | 121.7 | 0.2813 | 0 | 22 | pass |

### vref_missing

Blocks: trip_detector and sense_status with the sense reference at 0 V, in the whole macro. Deck benches/blocks/vref_missing_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/vref_missing_tb.sp CROSSING
```

Checks:

- sae_in_restore_v <= 0.1 x VDD (bench: no sense pulse in restore)
- sae_lowest_v >= 0.9 x VDD (bench: one sense in every search)
- decided_lowest_v >= 0.9 x VDD (bench: the status decides in every search)
- done_highest_v <= 0.1 x VDD (bench: DONE stays low, so every search is flagged)

| Crossing | VDD | Temp | sae_in_restore_v | done_highest_v | Verdict |
|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0.0003044 | 0.001206 | pass |
| ss_cold | 1.62 | -20 | 0.0002037 | 0.00986 | pass |
| ss_cold_hv | 1.98 | -20 | 0.0003718 | 0.001714 | pass |
| ff_hot_lv | 1.62 | 85 | 0.0002184 | 0.001407 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 0.0003979 | 0.002703 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 0.0003578 | 0.001184 | pass |

### Temperature and supply of the passive pairings

Bench search_mc at each temperature and supply of the pairing; the first row of each is the crossing.

| Pairing | Run | VDD | Temp | delay_ns | margin_mv | kick_mv | done_lead_ns | errors | checks | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv_rclow | ss_cold_hv_rclow | 1.98 | -20 | 4.622 | 755.8 | 107.8 | 0.2653 | 0 | 22 | pass |
| ss_cold_hv_rclow | ss/-20/1.62/0.87/low | 1.62 | -20 | 5.767 | 841.3 | 102.6 | 0.447 | 0 | 22 | pass |
| ss_cold_hv_rclow | ss/85/1.62/0.87/low | 1.62 | 85 | 5.889 | 825.4 | 60.78 | 0.3388 | 0 | 22 | pass |
| ss_cold_hv_rclow | ss/85/1.98/0.87/low | 1.98 | 85 | 4.929 | 776.2 | 77.62 | 0.2594 | 0 | 22 | pass |
| ff_cold_hv_rchigh | ff_cold_hv_rchigh | 1.98 | -20 | 3.888 | 671.1 | 121.7 | 0.2813 | 0 | 22 | pass |
| ff_cold_hv_rchigh | ff/85/1.98/1.14/high | 1.98 | 85 | 4.139 | 686.8 | 103.7 | 0.2921 | 0 | 22 | pass |
| ff_cold_hv_rchigh | ff/85/1.62/1.14/high | 1.62 | 85 | 4.902 | 706.9 | 103.4 | 0.4019 | 0 | 22 | pass |
| ff_cold_hv_rchigh | ff/-20/1.62/1.14/high | 1.62 | -20 | 4.699 | 680.7 | 124.6 | 0.4541 | 0 | 22 | pass |


<!-- end of the results of make crossings -->

## Failures

None of the 42 runs recorded above failed, nor any of the run before it (commit a8df69e), which had the
earlier status dummy. The run before that, on commit 72d822d, failed one: with slow
devices at 85 C, 1.62 V and light passives, the status dummy rose 16 ps before the last flag of the
one search (done_lead_ns = -0.016). The dummy's tail went from a third to a quarter of a row's width,
which gives 0.18 ns at that point, and the case is now a row of the project's own
(status_after_flags_slow_hot, the one search at ss_cold's devices and passives at 85 C).

## Observations

These were read from the runs above. None of them breaks a limit.

With slow devices the macro is slower at 85 C than at -20 C: 5.89 ns against 5.77 ns with light
passives at 1.62 V. The sign-off corners have no slow device at 85 C, so the project keeps a row of its
own there (search_slow_hot, 5.97 ns against 6 ns with heavy passives).

The status lead is now at least 0.26 ns at every point of the one search. It was at least 0.15 ns before
the status dummy compared VREF with ground, with its longer input pair, and 0.03 ns before the dummy's
tail was cut. The mismatch samples of the one search hold it too (status_after_flags_mismatch).

The search delay at the crossings reaches 5.8 to 5.9 ns with slow devices at 1.62 V, close to the 6 ns
limit, since the drawn core's wiring slowed the detector and the latches (doc/notes, the note on the
extracted core's search).
