# Bias lines drifted within nanoseconds of power-down

## Symptom

With only the sink switches opened at power-down, VBP rose from 0.96 V to 1.22 V and VBC from 0.50 V
to 0.95 V within 5 ns of the trip at tt, so every restore phase had to pull them back down.

## Cause

A diode-connected reference left without its sink still conducts, and it charges its own gate line
toward VDD minus a threshold until its subthreshold current fades. Opening the sink does not hold the
line.

## Fix

Each diode connection now goes through a transmission gate driven by EN and its inverse. In power-down
the gate line is left floating on the gates of the rows, and only coupling and leakage move it (VBP
drops about 0.1 V when the row switches open, then drifts slowly). VBT is not held, because its load is
three gates and the detector tail has its own switch.
