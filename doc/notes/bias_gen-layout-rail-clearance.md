# Bias generator layout shorted ST to VDD

## Symptom

The same first LVS put the drain of the VBT reference sink XMN7 and the source of XMST on VDD.

## Cause

The sink drains climb on metal1 to three tracks above the sink row. The mixed row above was placed
from the height of its gate track alone, which left its own VDD rail, lower than the gate track, at
the height of the ST track. The via from XMN7 to ST landed on that rail.

## Fix

The mixed row now sits 1.25 um above the ST track, so that the rails below its gate contacts clear
the highest via of the channel by the metal1 spacing.
