# cam_core: the drawn latch's offset sigma and the energy limit pull against each other

## Symptom

The locked row of the drawn core holds the latch's offset sigma at 10 mV at tt, ss_cold and ff_hot. On
the extracted core it came out at 9.5 mV (ff_hot, compact latch), then 12.3 mV once the latch was redrawn
as a mirror image of itself, 7.6 mV with regenerative nfets of 0.72 um2, and 12.4 mV on the same circuit
after a device was added to the bias cell (signoff run signoff/cam_core.toml at each step). The schematic
gives 6.8 mV at tt.

## Cause

Two effects add up. The drawn latch carries 10 to 21 fF of wire on its drains, regenerative nodes and
sae_b, so regeneration starts later and the regenerative devices' spread reaches the input with less
gain in front of it. And ngspice draws the mismatch device by device in the order of the extracted
netlist, so any change to the layout gives a fresh set of 30 samples; at ff_hot a 30-sample sigma
scatters by more than a millivolt on that alone, and the circuit sits too close to the limit for it.

## What was tried

- Regenerative nfets at four, then eight times the first cut: 12.3 to 7.6 mV on one draw, 12.4 mV on the next.
- Regenerative pfets at L = 0.3 um: worse, 13.6 mV.
- Input pair at 5 um / 0.3 um a finger: 8.7 mV, but the search energy rose to 12.5 pJ, over its limit.
- A later sense (2.5 ns arm, 3.5 ns sense) in the core's bench: no change, so the bench was not the cause.

## Status

The row stays open in signoff/pending with its figure. Closing it needs more area in the input pair,
and so energy back from the layout: the drawn core's wire costs about 3 pJ a search (the note on the
search energy), and a tighter core with shorter control lines and latch nodes is the way to get it.
