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

Not fixed. The case stays in the testbench as a listed miss: it prints `listed miss: ...` and does not
count in `failures`. Marking such a search needs the macro to tell a trip without a usable reference
from a normal one, which neither the detector nor the status does. Once FORCED comes out right, the
testbench counts the listed case as a failure, so that the list is brought up to date.
