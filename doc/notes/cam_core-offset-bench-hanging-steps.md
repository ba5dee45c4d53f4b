# cam_core: offset bench steps that hang at the flip point

## Symptom

At ss_cold every one of the 30 samples failed with "MATCH did not reach a rail in every bisection step".
The flag read between 0.2 and 0.8 of VDD at the end of the 4.5 ns run, always in the last few steps.

## Cause

Once the bisection is within a few tens of uV of the flip point, the extracted latch at ss_cold needs
several ns to leave its balance point. A step that lands there has not decided 3 ns after the sense edge.
A longer run of 12 ns cured most samples, but 2 of 30 still hung in the last step, within about 20 uV
of the flip point.

## Fix

Each run lasts 10.5 ns past the sense edge. A step whose output stays between the rails is taken as the
flip point itself, but only once the interval is narrower than 0.5 mV; further out the latch must decide,
and a missed rail there still fails the run. The bench's tests cover an inserted offset in either row, a
missing reference, no sense edge, and an offset outside the range.
