# Bias generator layout left the VBP gates open

## Symptom

The same first LVS found the six gates of XMP1 to XMP6 on a net of their own, with the port VBP
missing them.

## Cause

The metal3 jumper from the VBP track reaches the gate track of the units in the ring gap left of
XMP1, but the gate track was drawn only from the first to the last gate contact, so the jumper's via
landed on nothing.

## Fix

The gate track now runs from the jumper to the last gate contact.
