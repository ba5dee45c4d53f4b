# Controller testbench counted correct words as errors

## Symptom

The first run of the controller testbench printed `failures = 3` although every word on BLD, ADDR and HIT was right in the waveforms.

## Cause

The testbench turns the 16 BLD outputs into one word vector and reads it with `meas ... find ... at=`, which interpolates between time points. The value it returned for 0xFF00 was 65280 + 7e-12, and for 0x00FF it was 255 - 3e-14. An exact comparison with `ne` then counted each of them as wrong.

## Fix

Every word and flag is compared with a tolerance of half a count, for example `abs(bld_row6 - 65280) gt 0.5`.

Note also that `<` and `>` redirect output in the ngspice control language, so the comparisons are written with `lt`, `gt` and `le`. Results of `.meas` lines are not vectors in the control section, so every measure of this testbench runs as a `meas` command after `tran`. Each one is first set to a value that fails its check, so a measure that finds nothing is counted as an error.
