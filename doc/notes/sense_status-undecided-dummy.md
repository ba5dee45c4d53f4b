# Status dummy: with VREF missing, the match-line reset never came

## Symptom

With the sense reference at 0 V, the search bench at tt fired SAE once, 1.1 ns into the first search,
and never again. DONE stayed low, MLRST never rose, and the macro kept its first flags for the rest of
the run (a copy of benches/search.sp with VVREF at 0 V, `tools/spice_run ... tt`).

## Cause

The flags-latched status comes from a dummy sense latch whose inputs are ground and VREF. With VREF at
ground both inputs are equal, and the dummy was drawn perfectly balanced, so without mismatch or
noise it sat at its metastable point. The detector holds the match-line reset until DONE, so the
whole cycle stalled behind an undecided dummy.

## Fix

The status latch is now set by either decision of the dummy, and the dummy's ground-side input pair is
10% wider. The skew settles it within about 0.85 ns even with both inputs at ground, and a dummy that
mismatch turns the other way still sets the status. With VREF at 0 V every search now fires SAE
once and DONE once, with no pulse in the high phase. The flags are then meaningless, as they must be
without a reference, and the macro goes on cycling.

The skew later moved to the VREF side, and DONE to a second latch set by a miss only, so that a search
with VREF below its range is flagged (the note "Status: a search with VREF below its range is now
flagged by FORCED"). The status latch set by either decision is now DECIDED, which the reset waits for.
