# Bias generator layout drew the switch copies over the diode units

## Symptom

The first Magic DRC of the bias generator in full rules gave 312 errors, all where the rows of XMQ
and XMP meet: poly, tap contacts and subcells overlapping.

## Cause

A row with its gates on top is placed by the top edge of its diffusion. The row of switch copies was
given the height of its bottom edge, 1 um too low, so it overlapped the units below.

## Fix

The switch row is now placed by its top edge, 1.42 um plus its own width above the top of the unit diffusion, and the
channel between the two rows holds only the AP track and the straight Q links.
