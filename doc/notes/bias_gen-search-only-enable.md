# Bias generator: running it only while the sources charge breaks the first search after a stop

## Symptom

The bias generator draws 7 x IBIAS (70 uA) from the trip latch's reset in restore until the trip, about
14.5 ns of every cycle and about 1.8 pJ of the search energy at tt. It holds VBP and VBC on their gates
while it is off, so we tried enabling it only from the falling edge to the trip, with BIASEN taken from
CHGB instead of the trip latch (one gate connection in the detector; LVS and DRC of cam_core clean).

## What was measured

Runs of 2026-12-22 on the extracted core (`signoff sim signoff/cam.toml BENCH --corner X`):

| Bench | Before | Bias only while charging |
|---|---|---|
| energy, tt | 11.95 pJ | 10.75 pJ |
| search, ss_cold | 5.90 ns, 546 mV, 0 errors | 5.91 ns, 567 mV, 0 errors |
| wake, ss_cold and ff_hot | 0 wrong, 2 flagged | 0 wrong, 2 flagged |
| standby, ff_hot | 0.29 uA | 0.27 uA |
| one search with slow devices at 85 C | 5.97 ns | 7.44 ns |
| function, ss_cold | 0 errors | 2 errors: the first search after the stopped start read row 0 as a miss, unflagged |

## Cause

In steady state the held bias is right, and the race is as fast as before. But the first search after a
stopped clock starts with VBP and VBC where leakage left them (here, where the start-up state put them),
and the restore phase no longer sets them. The sources then charge too slowly, a matched row is still
below VREF at the sense, and the flag is wrong without being forced.

## Status

Not taken; the detector enables the bias from the trip latch's reset as before. The 1.2 pJ is real, so
a later design could keep the restore-phase bias only for the first cycle after a stop, or refresh the
held bias in a short window of each restore. Either needs its own bench for long stops at 85 C.
