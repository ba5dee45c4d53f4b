# Status: flagging a search with VREF below its range cost too much energy

## Symptom

A search with VREF at 0 V is not flagged by FORCED. The replica trips as soon as the sources start,
every latch decides on its own offset, and the status dummy still sets DONE, so the controller takes
the search for a normal one (the listed miss of the controller testbench).

## Attempt

We gave the status dummy a measure of the lowest usable VREF. A single-miss replica line (16 cells
with one conducting stack, a row's source and route) fed the match-line side of the dummy, whose
reference side was made 10% wider so that a tie reads as a miss that matches. The status then had two
latches: DECIDED, set by either decision, for the detector's match-line reset, and DONE, set only
when the single-miss line read below VREF. The model and the controller testbench followed, and the
testbench flagged the search with VREF at 0 V.

On transistors the search bench at tt was right (0 wrong bits, DONE 0.32 ns after the last flag), but
the extra source, latch and output buffer took the energy per search at tt from 11.81 pJ to 12.17 pJ,
over the 12 pJ limit, and the added load on the source enable and bias lines took the slowest decision
with slow devices at 85 C from 5.97 ns to 6.01 ns, over its 6 ns limit (`signoff sim`, 2026-12-22).

## Status

Not taken. The flagging needed about 0.4 pJ and 40 ps that the macro did not have. A cheaper fix, the
dummy's own skew turned towards VREF with a second latch, replaced it (the note "Status: a search with
VREF below its range is now flagged by FORCED").
