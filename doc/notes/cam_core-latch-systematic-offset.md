# cam_core: systematic offset of the extracted sense latch

## Symptom

On the extracted core the offset bench found the flip point of both latches well above VREF: 48 mV at tt,
25 mV at ss_cold and 69 mV at ff_hot as the mean of 30 samples (row 0), against about 1 mV on the schematic.
With the bench's first range of 60 mV either side, 8 of 30 samples at tt could not be measured.

## Cause

The latch's regenerative nodes (missed, matched) and the input pair's drains (ml_drain, ref_drain) carry 11
to 14 fF of wire each, and the two sides of each pair see different neighbours. We ran the bench at tt
without mismatch and removed the extracted capacitors of one group at a time. Without the coupling
between the regenerative nodes and the drains, the offset fell from 48 mV to 8 mV, and without any wire
capacitance it was -2.6 mV. A larger reference capacitor moved it only from 48 mV to 34 mV (4.9 um to
6.4 um a side), so the kick balance is not the main part.

## What was tried

A latch drawn as a mirror image about its centre, each device with its twin on the other side's nets and
each pair net crossing to its other half on a metal4 bridge, brought the mean down to 8 to 13 mV at tt.
The bridges and the longer tracks roughly doubled the regenerative nodes' capacitance (24 fF against
14 fF), and the offset sigma at ff_hot rose to 12.4 mV, over the 10 mV limit. The simulated mismatch has
no spatial gradient, so the symmetric layout gained nothing on sigma and lost on node capacitance.

## Fix

The compact latch stays, since it meets the sigma row at every corner (9.49 mV at ff_hot). The offset
bench's range is 150 mV either side, so it measures the mean as well. The mean offset itself is left to the
circuit: a trim, or a reference capacitor or VREF set from the extracted latch, would take it out. Routing
that shortens the regenerative nodes' wiring, rather than mirroring it, is the layout's next step.
