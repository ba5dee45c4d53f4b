# Trip detector: a larger input pair cost more delay than it saved in spread

## Symptom

To cut the trip's spread, the detector's input pair went from 0.72 to 1.6 um2 a side and its mirror
load from 0.3 to 0.68 um2. In the search bench at tt the detector then took 1.25 ns from the replica
crossing VREF to its set pulse, against 0.83 ns before, and the search delay grew from 4.2 to 4.7 ns
(`tools/spice_run` on a probe copy of benches/search.sp, run folders probe_A to probe_C).

## Cause

The tail current stayed at twice the VBT diode (20 uA), while the capacitance on the mirror node and
on the gain stage's input grew 2.25 times. The first stage slews those nodes on the difference
current of a slow ramp (about 75 mV/ns on the replica line), so its delay grows nearly with the
capacitance. The spread only falls with the square root of the area: 0.2 ns of sigma becomes about
0.13 ns, which does not pay for 0.4 ns of mean in a row judged on mean plus 3 sigma.

## Fix

The pair and mirror keep their first-cut sizes, with the pair split into two fingers a side for a
common centroid. The spread is cut at the replica instead (two units into two rows' load, each unit
at 6.7 uA from a six-unit bias diode), which also shortens the race: the one-search deck at ss_cold
gives 4.17 ns mean and 0.24 ns sigma over 10 samples, 4.88 ns at mean plus 3 sigma.
