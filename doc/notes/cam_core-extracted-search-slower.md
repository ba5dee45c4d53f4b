# cam_core: the extracted core searched 2.2 ns slower than its schematic

## Symptom

With the drawn core in the macro, the search bench at ss_cold gave 6.32 ns of delay against 4.14 ns on
the schematic, over the 6 ns limit, and the status dummy rose 0.4 ns before the last flag. At tt the sense
came 4.6 ns after the falling edge instead of 3.6 ns.

## Cause

Probing the run at ss_cold showed where the time went. The replica crossed VREF 0.3 ns later (18.5 fF of
route on RML), the detector took 1.67 ns from the crossing to its set pulse instead of 0.83 ns (6 to 8 fF
of wire on each high-impedance node, 8.1 fF on Q), and each drawn latch took 1.3 ns from SAE_R to its flag
instead of 0.45 ns. In the latch, regeneration took 0.47 ns on 14 fF of wire per node, and the set-reset
latch and buffer another 0.5 ns, since q and q_b carry 14.5 and 17.8 fF. The schematic latch of row 15 was not
slowed, which is why the status dummy, also schematic, came too early.

## Fix

Each step was made stronger where the wire sits. The source units are 1.3 times the bias diode's unit
at the same density (17 uA a row, same headroom), the detector runs its tail and gain stage at twice the
current, its S to SAE gates are wider, and the latch's set and reset devices are twice the first cut.
The status dummy carries the wire of the drawn latch as estimated loads. The extracted macro now searches
in about 5.5 ns at ss_cold. A larger latch tail, wider regenerative pfets, a second SAE buffer and a NOR
output stage were each tried and gave under 0.1 ns; the NOR stage also broke the latch's mirrored routing.

## Mismatch of the slowest decision

The project's row on the one-search deck (mean plus 3 sigma over 10 samples at ss_cold, at most 6 ns)
gave 4.65 ns on the schematic. On the extracted core it gave 6.03 ns after the detector was redrawn,
5.91 ns with source units at 1.3 times the diode's, 6.09 ns once the control-line buffers went back to
their first size for energy, and 5.95 ns with a second SAE buffer, which put the energy at 12.02 pJ. The
shipped trade keeps the locked search delay and energy rows, and this row stays open in signoff/pending.
