# Row source lost its headroom to the enable switch

## Symptom

In the first cut the enable switch sat between the cascode and the match line. With ML at 0.3 V the
cascode drain stood near 1.0 V, the cascode was in triode, and the row gave 7.3 uA instead of 10 uA at ss_cold.

## Cause

The switch is a pfet with its body on VDD. Placed at the output, its source sits about 0.8 V below the
body, so body effect raises its threshold to where a gate at 0 V barely turns it on. It then drops most
of the headroom that the mirror and cascode need.

## Fix

The switch now sits on the supply side of each unit, between VDD and the mirror source, where it sees
the full gate drive and drops about 10 mV. The VBP diode in bias_gen carries an always-on copy of the
switch in each of its eight units, so the drop cancels in the mirror ratio. A row now holds its current
flat to ML = 1.2 V at ss_cold (frontend testbench, row 15 held at 1.1 V gives 10.2 uA).
