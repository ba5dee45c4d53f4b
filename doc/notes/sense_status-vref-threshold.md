# Status: a search with VREF below its range is now flagged by FORCED

## Symptom

A search with VREF at 0 V was not flagged by FORCED (the notes "Controller: a search with VREF at 0 V
is not flagged as forced" and "Status: flagging a search with VREF below its range cost too much
energy"). The replica tripped at once, every latch decided on its own offset, and the status dummy
still set DONE.

## Cause

The status dummy compares ground, on its match-line side, with VREF, and its input pair was 10% wider
on the ground side. With VREF at 0 V the skew alone decided, and it decided the way that a normal
search does (a miss). The status latch was set by either decision, so DONE could not tell the two apart.

## Fix

The skew moved to the VREF side: with both inputs at ground the dummy now decides a match, and VREF
in its range outweighs the skew and decides a miss. Two latches follow the dummy:

- DECIDED, set by either decision, goes back to the detector, whose match-line reset and forced sense
  wait for it, as they waited for DONE before. A dummy that decides a match still lets the macro cycle.
- DONE, set by a decided miss only, goes to the controller, which registers NOT DONE as FORCED.

No layout changed: the dummy sits outside the drawn core, and the core's DONE port now takes DECIDED.

A first cut kept the 10% skew and moved it. Its threshold was 12 mV at tt and 8 mV at ss_cold, and
with the kit's mismatch models 2 of 16 draws at ss_cold still decided a miss at 0 V (a temporary deck
at the dummy alone, 2026-12-22). The skew is now 40% and the pair twice a row's length, which halves
the area term of the pair's offset and puts the threshold well inside 0 V to 0.1 V.

## Figures

All from 2026-12-22, schematic dummy unless said.

| Run | Figure |
|---|---|
| `tools/spice_run benches/blocks/status_threshold_tb.sp CORNER` | threshold 22 mV (ss_cold), 26 mV (fs_cold), 32 mV (sf_hot), 36 mV (tt), 54 mV (ff_hot); at ss_cold the 20 mV step stayed undecided through the search |
| the same dummy with the kit's mismatch models, 16 draws at each of ss_cold, ff_hot, sf_hot and fs_cold | all 64 decided a match at 0 V and a miss at 0.1 V (a temporary deck) |
| `make crossings` bench vref_missing, at its six crossings | one SAE a search, none in restore, DECIDED in every search, DONE never above 10 mV |
| `signoff sim signoff/cam.toml search --corner tt` | 4.83 ns, 534 mV, 0 errors, DONE 0.33 ns after the last flag (0.22 ns before) |
| `signoff sim signoff/cam.toml search_mc --corner ss_cold --at temp=85 --samples 0` | 5.97 ns, DONE lead 0.50 ns (0.34 ns before) |
| `signoff sim signoff/cam.toml energy --corner tt` | 11.95 pJ (11.81 pJ before) |
| the planted fault latch_tail_narrow on a copy, the same search at 85 C | DONE lead -0.02 ns, so status_after_flags_slow_hot still catches it |

The longer pair decides about 0.15 ns later than before (0.26 ns at ss_cold), so DONE leads the
controller's edge by a little less and trails the flags by a little more. The miss latch and its
buffer and the longer pair cost 0.14 pJ a search, which leaves 0.05 pJ under the 12 pJ limit.

## Status

Fixed. The controller testbench checks the search with VREF at 0 V as any other case, and
tests/test_logic_bench.sh plants a model whose DONE ignores VREF and expects 1 failure. Between 0 V
and 0.1 V the macro is outside its VREF range: near the dummy's threshold the status may decide late,
and DONE then stays low, so the search is flagged.
