# Sign-off: more jobs than the memory holds killed the macro's runs

## Symptom

With the macro's configuration on 7 jobs and the core's on 4 of 8 cores, a fresh-clone run of .ci/run
(2026-12-23) ended SIGNOFF FAIL on cam: the search deck at fs_cold ended with exit code -9 and the
model bench at tt exited with 1, so every row on them gave no value.

## Cause

Eleven ngspice runs at once, seven of them whole-macro runs of about 3 GB, took more than the
machine's 23 GB, and the kernel killed one of them.

## Fix

tools/run_signoff again gives the macro its memory share less two cores and the core the rest (6 and 2
on 8 cores), as in the runs before.
