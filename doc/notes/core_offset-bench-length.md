# Core offset bench: a shorter run left a decision hanging

## Symptom

With each transient of benches/core_offset.sp cut from 12 ns to 8 ns (6.4 ns after the sense edge), a
fresh-clone run (2026-12-23) failed sample 25 of core_offset_sigma at ss_cold: MATCH did not reach a rail
with the match line 25.8 mV from the reference. Seeds 1 to 3 at ss_cold and ff_hot on the schematic core
had given the same flip points at both lengths.

## Cause

That step of the bisection landed close to the sample's flip point while the interval was still wider
than 0.5 mV, and the extracted latch needs more than 6.4 ns to resolve such an input at ss_cold.

## Fix

The runs are 12 ns again. The CPU time of the core's rows stays a cost of row 1's own row.
