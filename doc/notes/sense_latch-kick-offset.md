# Sense latch: systematic offset from kickback

## Symptom

With the slow first cut, the offset bench found the flip point 33 mV above VREF at tt without mismatch. After the speed fix it moved to 5 mV, but it changed by about 2.5 mV for every femtofarad of local reference capacitance.

## Cause

When SAE fires, the input pair kicks a gate near VREF upward by about 0.25 V. The local reference floats and keeps its kick, while a match line near VREF is held by a compare stack of about 6 kohm and loses its kick with a time constant near 0.3 ns. A slow decision therefore sees ML pulled below the reference. The size of each kick is the injected charge over the node capacitance, so any difference between the reference capacitor and the match-line capacitance shows up directly as offset.

## Fix

The faster decision (see the note on the slow decision) leaves the stack less time to drain the kick. The reference MIM is 4.4 um x 4.4 um (41 fF), equal to the match line's capacitance without the latch's own input, so the two gates see the same kick. With this size the kick on a missing row stayed within 8 mV at every corner (within 13 mV at tt and ss_cold once every pfet went to 0.18 um), while a matched row loses 60 to 120 mV of its 340 to 490 mV input, which it can afford. If the array's match-line capacitance changes, the MIM must follow it.
