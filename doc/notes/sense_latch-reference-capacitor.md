# Sense latch: the reference capacitor was smaller than the match line

## Symptom

Once the offset bench drove its match line from a real single-miss row (16 cells, their wire and one
conducting stack) instead of a 6 kohm resistor and a capacitor stand-in, the flip point at tt without
mismatch moved from +6 mV to +23 mV, and the mean of the 30 mismatch samples to +25 mV.

## Cause

The local reference capacitor was 41 fF, taken from the schematic's first estimate of the match line.
An AC run of the real row gives about 50 fF without the latch. The kick of the input pair is a charge,
so the smaller reference moves further than the match line, and the difference appears as offset
(about 2.5 mV per fF).

## Fix

The MIM is 4.9 um x 4.9 um, about 51 fF. The no-mismatch flip point at tt is +1.8 mV with the
first-cut pair and +3.0 mV with the half-size pair. The final size follows the extracted match line of
rows 0 and 1, which adds the route inside the core.
