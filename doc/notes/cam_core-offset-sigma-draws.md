# cam_core: offset sigma at ff_hot within the spread of 30 samples

## Symptom

A change to the match-line routes alone, which left every wire of the latches as it was, moved the offset
sigma of row 0 at ff_hot from 8.97 mV to 10.22 mV, over the 10 mV limit. Row 1 went the other way, from
8.98 mV to 8.45 mV.

## Cause

ngspice draws the mismatch terms device by device in the order of the extracted netlist, and Magic's order
changes whenever the layout does. A new layout therefore gets a new set of 30 samples under the same seeds,
and the sigma of 30 samples spreads by about 13 % on its own, about 1.2 mV at ff_hot. On the same netlist
with 8 fF added to ML0, which keeps the draws, row 0 gave 10.16 mV, so the longer match line was not the
cause.

With seeds 31 to 90 on the committed latch, rows 0 and 1 gave 9.66 mV and 10.33 mV at ff_hot (60 samples
each), and 10.24 mV and 11.04 mV with the match-line change. The true sigma at ff_hot is therefore close
to 10 mV for both layouts and for the compact latch before them (9.10 and 9.57 mV on its own draw). The
30-sample figure passes or fails by the draw.

## What moves it

We added capacitors to one extracted netlist, which keeps the draws, and ran the 30 samples at ff_hot.

| Change | Sigma, row 0 or 1 |
|---|---|
| none | 8.97 and 8.98 mV |
| 5 fF more on each of the pair's drains | 8.25 mV, and 7.73 mV on the other draw (was 8.45) |
| 2.5 fF more on each drain | 8.67 mV |
| 5 fF more on each regenerative node | 9.92 mV |
| regenerative nodes' wire scaled by 0.7 | 9.00 mV |
| sae_b's wire scaled by 0.7 | 9.44 mV |
| tail's wire scaled by 0.6 | 9.20 mV |
| couplings of missed to ml_drain and matched to ref_drain removed | 8.78 mV |
| all four couplings between the regenerative nodes and the drains removed | 9.03 mV |

The input pair needs time to build its difference before the regenerative pair takes over. A slower
common-mode rise on the drains helps, and load on the regenerative nodes hurts.

## Status

Not fixed. Balancing the wiring does not bring the true sigma to 8.5 mV, since the couplings between the
pair nets move sigma by 0.2 mV at most. More capacitance on the drains, or a larger input pair, would, but either one slows the
decision and changes the circuit, so we have not drawn it. The branch keeps the redrawn latch, whose own
draw passes, and not the match-line change.
