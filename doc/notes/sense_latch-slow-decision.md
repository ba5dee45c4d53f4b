# Sense latch: slow decision at ss_cold

## Symptom

The first cut of the sense latch took 1.2 ns from the SAE edge to MATCH at ss_cold (0.65 ns at tt), against an aim of 0.5 ns. It had an input pair of 4 um x 0.5 um per finger, a regenerative pair at L = 0.3 um, and reset devices that grounded all four StrongARM nodes.

## Cause

Two effects held the first phase back. When the tail switches on, the input devices draw part of their new channel charge from their drains, so the grounded drain nodes dipped to about -0.5 V before they could rise. The drains then had to climb past the threshold of the regenerative pfets, whose bodies sit at VDD while their sources start near ground, so the threshold is raised by body effect to about 1 V at ss_cold. Only then did the outputs start to move, and the long devices regenerated slowly.

## Fix

The input pair keeps its 4 um2 a side but at L = 0.25 um (two fingers of 8 um), which doubles its drive for the same matching. The pair's drains are shorted together during reset instead of grounded, so they start near 0.45 V and are equal at every firing. The regenerative pair and the tail went to L = 0.15 um and the SAE inverter was widened. The block bench then gave 0.49 ns at ss_cold and 0.32 ns at tt, and the offset sigma from ten seeds stayed near 5.6 mV. Every pfet later went from 0.15 um to 0.18 um to cut standby leakage, and the block bench now gives 0.60 ns at ss_cold and 0.39 ns at tt, over the 0.5 ns aim at ss_cold. The search delay of the whole macro still meets its limit with that latch.
