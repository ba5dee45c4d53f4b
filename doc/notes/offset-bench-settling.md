# Offset bench: the sense came before the match line had settled

## Symptom

After the latch's regenerative nfets grew, tests/test_offset.sh read an inserted +15 mV as +12.2 mV,
while -15 mV still read as -15.0 mV.

## Cause

The bench starts its match line at ground and lets it settle through the row's conducting stack, about
0.5 ns a time constant with the row's cells and the latch's input. It armed at 0.5 ns and sensed at
1.5 ns, so the line still carried a few millivolts of its start, and how much depended on where the
step left it.

## Fix

The bench arms at 2.5 ns and senses at 3.5 ns. Both inserted offsets now read back within 0.02 mV.
