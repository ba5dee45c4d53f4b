# Controller: a search with VREF at 0 V is not flagged as forced

## Symptom

In the controller testbench on the model, the search with VREF at 0 V gave FORCED 0, ADDR 0 and HIT 1
at the next rising edge, although no flag of that search means anything. The search after it, with VREF
back at 0.2 V, was right.

## Cause

With VREF at 0 V the replica line is above the reference as soon as the sources start, so the detector
trips at once and fires the sense. Every latch decides on its own offset (in the model, every match line
above 0 V flags), and the status dummy still sets DONE, as the note on the status dummy describes. The
controller registers NOT DONE as FORCED, so it takes this for a normal search.

## Status

Fixed in the status dummy (the note "Status: a search with VREF below its range is now flagged by
FORCED"). The model raises DONE only with VREF above the dummy's threshold, and the testbench checks the
case as any other, with no listed misses left.
