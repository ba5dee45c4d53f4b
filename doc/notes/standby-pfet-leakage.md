# Standby current over the limit from minimum-length pfets

The first standby run of the whole macro (benches/standby.sp at ff_hot, schematic, before this fix)
read 14.4 uA against the 10 uA limit.

**Cause.** At ff_hot (1.98 V, 85 C) an off pfet_01v8 leaks about 52 nA per um of width at L = 0.15 um,
against 2.5 nA at 0.18 um and a few pA at 0.25 um (benches/blocks/device_leakage_tb.sp at ff_hot). The
inverter chains of the search-line, bit-line, word-line and control drivers hold about 8 uA of that in
off pfets alone (benches/blocks/leakage_tb.sp). The rest sits in the sense latches, sources and
detector, which that run did not split. The nfets leak two orders of magnitude less, and the cells'
pull-ups were already 0.3 um long.

**Fix.** Every pfet that was 0.15 um long is now 0.18 um long. The drive of those devices drops by
about 15%, which the drivers' fanout of four absorbs. The same standby run then read 0.24 uA, and
signoff's run of the standby bench 0.19 uA.
