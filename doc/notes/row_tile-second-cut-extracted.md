# Row tile: the second cut missed the energy and delay limits once drawn

## Symptom

The second cut of the row periphery was built and run on 2026-12-23: a double-tail sense latch, sources
switched at the source device's drain with charge-cancelling dummies, two replica tiles, bias branches
at 2, 1 and 0.5 times IBIAS with a wake boost, and one row tile stepped for every row. With every block
on the schematic it searched in 2.41 ns at tt and 3.09 ns at ss_cold (search bench, 0 errors, margin
383 mV or more, matched match line 466 mV at the sense), took 6.05 pJ a search at tt, and its latch
reached a true offset sigma of 5.72, 5.46 and 6.41 mV at tt, ss_cold and ff_hot (sensitivity sum over
every device). Drawn and extracted, with rows 2 to 15 as extracted tiles, the same search bench gave
4.84 ns at tt and 7.44 ns at ss_cold, and the energy bench 13.73 pJ at tt. Both are over the limits that
the first cut meets (6 ns and 12 pJ), so the second cut is not in the macro.

## Cause

The tile itself came out at 66.6 x 4.4 um (the reference capacitor's 3.2 um plate and its 1.2 um
spacing to the next row's plate set the pitch) with 7 to 16 fF of wire on each latch node, and the
extracted tile decided a 50 mV input in 1.32 ns at tt and 2.10 ns at ss_cold. The larger losses were
outside the tile. The bias generator and the detector were still drawn as one row of devices over a
channel of tracks, which put 15 to 30 fF on each of the detector's nodes and 36 fF on RML, so the
detector took about 1.6 ns from the crossing to SAE at tt instead of 0.8 ns. The match line couples
2.6 fF into VBC in every tile, and VBC fell by 155 to 170 mV at the start of the race. The energy split
at tt was 5.82 pJ for the 15 extracted tiles, 4.61 pJ for the drawn core and 1.80 pJ for the control-line
drivers, whose lines now cross every tile beside supply shields.

## Fix

Not made yet. The next cut draws the detector and the bias generator as two-row blocks like the tile,
with the comparator's nodes a few um long, shields VBC from the match line, shortens RML, and sizes the
latch's resets, second stage and flag latch for the drawn wire. A latch resized for that wire decided in
1.18 ns at tt and 1.84 ns at ss_cold on the same tile, but took the search to 14.5 pJ at tt, so the
energy must come from shorter wire (the column lines, the core's blocks), not from stronger devices. A reference capacitor no taller than 2.15 um would let the
tile shrink to the cell's 3.75 um pitch.
