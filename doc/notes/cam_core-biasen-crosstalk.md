# cam_core: BIASEN beside the match lines

## Symptom

In the first extraction ML1 had 3.5 fF of coupling to BIASEN, and ML0, ML1 and RML coupled to each other
by 2 to 4 fF.

## Cause

BIASEN ran from the bias generator's left edge to the trip detector's right edge on a track of the band
between the sources and the latches, next to ML1 for about 35 um. BIASEN falls at the trip, while the
latches sense, so that coupling would kick ML1 during the decision, by about 90 mV if we estimate it as
1.8 V x 3.5 fF over the 70 fF of a row's match line. The three match lines also ran on neighbouring tracks across the source row and the band.

## Fix

BIASEN now goes round latch 1 through the band above the latches and has no coupling to any match line.
The match lines, RML, VREF, VBP and VBC keep an empty track between each other, which brought the match
lines' mutual coupling to 1.8 to 2.5 fF.
