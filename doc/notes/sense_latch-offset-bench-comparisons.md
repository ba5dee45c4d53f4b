# Offset bench: comparisons read as redirection

## Symptom

An early version of the offset bench printed offset_mv = 59.99 although its control block had failed at nearly every line.

## Cause

In an ngspice control block, a bare < or > inside let is taken as file redirection, so a line like `let resolved = (flag < 0.2)` fails and leaves the vector undefined. A later failure in a vector that had been destroyed with its plot did the same. The control block kept running and the bisection walked to one end of the range.

## Fix

Comparisons in control blocks are written with lt and gt. Every value that must outlive a run is copied to the const plot before the plot is destroyed. The bench counts the bisection steps in which MATCH reached a rail and prints offset_mv only when all of them did, and every failure path prints a line that starts with "Error:" and quits with a non-zero status. The test of the bench checks that a deck without VREF, and a deck whose range cannot flip the latch, print no offset.
