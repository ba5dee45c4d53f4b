# Search energy rose past 12 pJ with the drawn core

## Symptom

After the speed repairs for the extracted core, the energy bench at tt gave 12.26 pJ a search against the
limit of 12 pJ. On the schematic it had been 9.2 pJ.

## Cause

We split the analog supply by block in a copy of the macro. Rows 2 to 15's latches and the status dummy
took 4.3 pJ, the core 4.4 pJ, the row sources 1.4 pJ, the search-line and replica drivers 1.2 pJ and the
control-line buffers 0.9 pJ. In the core, the bias and the detector each drew about 60 uA from the rising
edge until the trip, about 14.5 ns a cycle, and the detector's current had just been doubled. The drawn
wire on SAE_R, ARM_R and the latches' own nodes added the rest.

## Fix

The detector's comparator is now on only while the sources charge: its tail, gain-stage switch and clamps
follow CHGB instead of the trip latch, which saved 0.6 pJ. The control-line buffers went back to their
first size (0.15 pJ). The bias still runs through restore, because reconnecting its diode at the start of
a search would kick VBP just as the race begins. The energy is now about 11.9 pJ, close to the limit.
