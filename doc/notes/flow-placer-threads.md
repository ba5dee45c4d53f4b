# Global placement of 95 cells took five minutes

With the flow's default of one thread per core (8 here), global placement of the controller took 47 s
skipping the pins and 319 s with them, 1,600 s of CPU in all, while it reaches the same placement in
under a second on one thread.

**Cause.** The placer's threads synchronise at every one of several hundred Nesterov iterations, and on a
design of 95 cells in 64 bins the synchronisation is all the work there is. It was worst while other jobs
(the transistor benches) loaded the machine, as they do in CI.

**Fix.** NUM_CORES = 1 in flow/config.mk. The whole flow now takes about 70 s of wall and of CPU time,
most of it global and detailed routing, and gives the same database as before, bit for bit.
