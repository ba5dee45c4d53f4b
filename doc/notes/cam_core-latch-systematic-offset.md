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

The compact latch met the sigma row at every corner, so it stayed at first, and the offset bench's range
became 150 mV either side so that it measures the mean as well.

We then redrew the latch as a mirror image of itself about its centre, each device opposite its twin, so
that ML and ref, the two drains and the two regenerative nodes each see the same wiring as their twin. The
input pair is interleaved as XM10 XM12 XM11 XM13, because an ABBA pair cannot be its own mirror image once
ML and ref swap sides. The nfets of the latch now sit in the row directly above the input row, so missed
and matched reach their nfets across one row instead of three.

In each channel that carries these nets, the twins take a fixed group of tracks at the bottom of the
channel with an empty track on each side, and each net's track is the mirror image of its twin's. Where
two twins must cross, they lie on neighbouring tracks in mirrored order, so that missed faces ml_drain
exactly as matched faces ref_drain. The risers of sae_b, the drains and the regenerative nodes stand in
fixed columns about the centre, with no other riser near them.

Before the sign-off run we checked the idea on the old extraction. With every coupling of the four pair
nets set to the mean of its own value and its twin's, the nominal offset at tt was 2.8 mV. Balancing only
the pair between missed and ref_drain (1.79 fF) and between matched and ml_drain (0.24 fF) brought it from
50 mV to 18 mV. A ground capacitance that differs by 0.4 fF between missed and matched still moves the mean
by about 6 mV at ff_hot.

On the redrawn latch the couplings of each twin agree within about 0.4 fF. The sign-off run gives a mean
offset of 4.8 mV at tt, 4.7 mV at ss_cold and 7.3 mV at ff_hot for row 0, and 1.9, 2.4 and 2.9 mV for row
1. The regenerative nodes carry 14.9 and 15.3 fF of wire against 13.8 fF before, and the drains 10.3 and
9.7 fF against 11.2 and 12.2 fF. The latch is 8.4 um taller, 3.6 um of it in empty tracks. The mean of 30
samples has a spread of its own of about 1.7 mV at ff_hot, and seeds 31 to 90 gave 10.6 mV for row 0 and
3.8 mV for row 1.
