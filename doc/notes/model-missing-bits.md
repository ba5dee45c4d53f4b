# Model: matched rows charged as if two bits missed

## Symptom

The first run of the real-valued model left a matched row at 24 mV, the level of a row with two
missing bits, and no row ever flagged.

## Cause

Icarus Verilog 13 returns a wrong count from `$countones` when its argument is an expression. For
two equal words, `$countones(a ^ b)` gave 10, while the same XOR stored in a variable first gave 0.

## Fix

The model counts the missing bits in a loop (`missing_bits` in model/cam_macro.sv). A bit that is
unknown in the stored word counts as missing, so a word never written never flags.
