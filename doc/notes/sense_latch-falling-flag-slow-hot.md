# Sense latch: a single miss with slow devices at 85 C flagged after 6 ns

## Symptom

The search bench at ss, 85 C, 1.62 V, with the slow corner's wire and passives, gave 6.02 ns against
the 6 ns limit (`tools/spice_run benches/search.sp ss/85/1.62/1.14/high`, extracted core, 2026-12-23),
with every flag right. The slowest flag was row 1's falling MATCH in the cycle where it turns from a
match into a single miss at bit 0. The rows at 85 C ran only the one-search deck, whose decision is a
miss at bit 15 (5.97 ns), and the search bench ran only at the five sign-off corners, where ss_cold gave
5.90 ns. The row search_delay_slow_hot now holds the search bench at this point.

## Cause

With slow devices hot a conducting compare stack is weak, so a single miss sits at 137 mV against
VREF, and the latch sees about 60 mV after the kick (99 mV at ss_cold). A probe run of that search gave
the stages of row 1 after the falling edge: RML crossed VREF at 3.10 ns, SAE_R reached the rows at
4.96 ns and sae_b fell at 5.13 ns. missed reached mid-rail at 5.81 ns, q fell at 6.02 ns, q_b rose at
6.26 ns and MATCH fell at 6.38 ns. A match decision of the same latch went from its regenerative node
to MATCH in 0.32 ns, the miss in 0.57 ns. A falling flag passes one gate more (q falls, then q_b rises
through the series pull-up), and q_b carries 18 fF of drawn wire besides the gates of q's pull-up and
the output buffer.

## Fix

The set-reset latch and the output buffer are skewed toward the falling flag. q's pull-up XM22 went
from 4 um to 1 um, which takes gate load off q_b, the output's pull-down XM29 from 1 um to 2 um and its
pull-up XM30 from 2 um to 1.5 um. These devices hang on q and q_b, which do not move while a row keeps
missing, so the energy bench's random keys see no change (11.95 pJ at tt). Every device keeps its drawn
footprint, so the core's outline and its wire on SAE_R and ARM_R are unchanged. The search bench at the
same point then gave 5.93 ns.

## Attempts

1. q_b's pull-up XM26 at 8 um and XM22 at 1 um, each drawn as two fingers so that the latch stays a
   mirror image of itself, with the output buffer as shipped. Sized on the extracted netlist this gave
   5.91 ns, but drawn it gave 5.97 ns and 12.03 pJ, over the energy limit: the latch grew two finger
   slots wider, which added 4.4 fF to SAE_R and 1.3 fF to each sae_b, and q_b gained 3.6 fF of wire.
2. The same XM26 at 8 um as one finger made the latch's top row 4 um taller: 5.94 ns and 12.00 pJ.
3. Shipped: the sizes above, 5.93 ns and 11.95 pJ. XM29 at 2.5 um with XM22 at 0.42 um gave 5.91 ns
   but 11.96 pJ, since the taller nfet row lengthened the latch, and the set devices XM23 and XM27 at
   3 um gained 21 ps for gate load on missed and matched, which switch in every search.

The planted slip of the latch's tail no longer brings DONE ahead of the last flag at this point. The
faster set-reset latch puts the slipped rows' last flag 0.07 ns before DONE, while the slip still takes
the slowest decision to 6.40 ns, which search_slow_hot catches.
