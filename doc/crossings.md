# Crossings of the supply and temperature ranges

The sign-off corners pair slow devices with -20 C, 1.62 V and heavy passives, and fast devices with
85 C, 1.98 V and light passives. The specification's ranges (1.62 to 1.98 V, -20 to 85 C) allow other
crossings, so before the corners count as closed we run the shortest bench of each block once at each
of them. None of these runs is part of sign-off or CI.

`make crossings` builds the controller and runs every bench at every crossing through tools/spice_run,
two simulations at a time. It takes about two minutes and rewrites the Results section below. Each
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
| ss_cold_hv_rclow | ss | -20 C | 1.98 V | 0.87 | low | Slow devices with light passives, where the status lead over the last flag is smallest (0.079 ns against 0.107 to 0.130 ns) |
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

Made by `python3 tools/crossings.py -j 2 --benches vref_missing` on commit 2b79c6a, with uncommitted changes to oc/crossings.md, tools/crossings.py, run from 2026-12-21 23:07:39 to 2026-12-21 23:09:37 UTC.

| Bench | tt | ss_cold | ss_cold_hv | ff_hot_lv | ss_cold_hv_rclow | ff_cold_hv_rchigh |
|---|---|---|---|---|---|---|
| vref_missing | pass, sae_in_restore_v = 0.0001829 | pass, sae_in_restore_v = 3.216e-05 | pass, sae_in_restore_v = 0.0003185 | pass, sae_in_restore_v = 0.000245 | pass, sae_in_restore_v = 0.0003672 | pass, sae_in_restore_v = 0.0004906 |

### vref_missing

Blocks: trip_detector and sense_status with the sense reference at 0 V, in the whole macro. Deck benches/blocks/vref_missing_tb.sp.

Commands, with CROSSING for the crossing's name:

```
tools/spice_run benches/blocks/vref_missing_tb.sp CROSSING
```

Checks:

- sae_in_restore_v <= 0.1 x VDD (bench: no sense pulse in restore)
- done_lowest_v >= 0.9 x VDD (bench: every search marks its flags latched)

| Crossing | VDD | Temp | sae_in_restore_v | done_lowest_v | Verdict |
|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0.0001829 | 1.8 | pass |
| ss_cold | 1.62 | -20 | 3.216e-05 | 1.62 | pass |
| ss_cold_hv | 1.98 | -20 | 0.0003185 | 1.98 | pass |
| ff_hot_lv | 1.62 | 85 | 0.000245 | 1.62 | pass |
| ss_cold_hv_rclow | 1.98 | -20 | 0.0003672 | 1.98 | pass |
| ff_cold_hv_rchigh | 1.98 | -20 | 0.0004906 | 1.98 | pass |

<!-- end of the results of make crossings -->

## Failures

None of the 36 runs recorded above (commit b69dc3c, 2026-12-21) failed. Every bench simulated at
every crossing, printed all its figures without an error or a failed measure, and met every check.
This section and the next were written for that run.

## Observations

These were read from the runs above and from two more, named below. None of them breaks a limit.

The status lead is the binding figure of the whole-macro bench at every crossing, from 0.075 ns at
ff_cold_hv_rchigh to 0.134 ns at ss_cold. It is checked on nominal devices only, so we suggest that
the one-search bench's mismatch samples also report it at ff_cold_hv_rchigh.

With slow devices the macro is slower at 85 C than at -20 C. With light passives the one search takes
4.19 ns at 85 C and 1.62 V (the last table of the results), against 3.89 ns at -20 C. We also ran the
whole macro and the front end once with heavy passives, on commit b69dc3c on 2026-12-21 at 23:02 UTC.

```
tools/spice_run benches/search_mc.sp ss/85/1.62/1.14/high
SIGNOFF_VDD=1.62 python3 benches/measure.py search --cases tests/cases/search_mc_cycles.txt --dir build/run/search_mc-ss_85_1.62_1.14_high
tools/spice_run benches/blocks/frontend_tb.sp ss/85/1.62/1.14/high
```

| Figure | ss at 85 C, 1.62 V, heavy passives | ss_cold |
|---|---|---|
| Search delay (ns) | 4.24 | 3.90 |
| Sense after the falling edge (ns) | 4.01 | 3.68 |
| Matched ML at the sense (V) | 0.788 | 0.714 |
| Single-miss ML at the sense (V) | 0.112 | 0.077 |
| Latch input after the kick (mV) | 88 | 123 |
| Front end: detector delay (ns) | 1.19 | 1.11 |
| Front end: row current (uA) | 11.8 | 12.0 |

The sense comes 0.32 ns later while the rows charge at nearly the same rate, so the matched line is
higher at the sense. The front end puts 0.07 ns of that in the detector and none in the replica's
crossing (3.27 ns in both), and we have not traced the rest. The single-miss line also sits higher,
which leaves its latch a smaller input. The sign-off corners have no slow device at 85 C, so ss_cold
may not be the slowest corner of the macro. The corners are locked, and we suggest that the owners
of the specification look at ss at 85 C.
