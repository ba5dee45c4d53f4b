# cam_core: ML0 and ML1 route capacitance

## Symptom

ML0 carried 27.2 fF of wire and ML1 19.3 fF in the extraction of the redrawn latch, and 26.0 fF and
18.2 fF before it. The two latches are mirror images, so the difference lies in the sources and the lower
band.

## Cause

Across the source row ML0 ran on the track right under VDD for about 32 um, since the A units sit at both
ends of the row. In the lower band it lay on the track next to VDD for about 41 um. ML1 had no neighbour
over most of its band track.

## What was tried

The risers of ML0 and ML1 in the source block stood at mirrored columns, 2.4 um either side of the centre,
with RML between them at the centre and VBP and VBC at mirrored columns too. ML0 and ML1 each had an empty
track on both sides in the source channel. In the lower band both lines shared one track as mirror images,
two empty tracks above it and one below.

This gave 19.3 fF on ML0, 17.8 fF on ML1 and 18.3 fF on RML. The 1.5 fF that is left is ML0's longer run
across the A units. The first try left the RML riser beside ML1's, which put 3.9 fF between RML and ML1.
With RML at the centre and the band's spacing it fell to 1.6 fF, against 0.3 fF for ML0.

## Status

Not kept. The new extraction draws a new set of mismatch samples, and on that draw the offset sigma of row
0 at ff_hot is 10.22 mV, over the limit. The note on the offset sigma's draws shows that this is the draw
and not the routing. The change is in the branch's history together with its revert, ready to come back once
the sigma at ff_hot has real margin.
