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
6.26 ns and MATCH fell at 6.38 ns. On 60 mV the outputs rose together for 0.3 ns before they parted, and
the regeneration took 0.68 ns, against 0.51 ns for a match decision of the same latch. A falling flag
then passes one gate more than a rising one (q falls, then q_b rises through the series pull-up), 0.57 ns
against 0.32 ns.

## Fix

The regenerative nfets went from 1.6/0.45 um to 1.2/0.3 um, which takes about 3 fF of gate off each
regenerative node. The sensitivity sum (`tools/offset_sigma.py --corners tt ff_hot`) gives them 2 % of
the offset variance at ff_hot, and the latch's true sigma went from 9.23 to 9.14 mV at tt and from
10.93 to 10.47 mV at ff_hot. The output buffer's pull-down went from 1 um to 2 um and its pull-up from
2 um to 1.5 um, so its threshold sits low for the falling flag. Every device keeps its drawn footprint.
The search bench at ss, 85 C then gave 5.93 ns, and the energy bench 11.79 pJ at tt instead of 11.95 pJ,
since missed and matched switch in every search.

## Attempts

1. q_b's pull-up XM26 at 8 um and q's pull-up XM22 at 1 um, each drawn as two fingers so that the latch
   stays a mirror image of itself, with the output buffer as shipped: 5.97 ns and 12.03 pJ, over the
   energy limit. The latch grew two finger slots wider, which added 4.4 fF to SAE_R and 1.3 fF to each
   sae_b, and q_b gained 3.6 fF of wire. XM26 at 8 um as one finger made the top row 4 um taller:
   5.94 ns and 12.00 pJ.
2. XM22 at 1 um in its own footprint with the output buffer as shipped: 5.93 ns and 11.95 pJ, but the
   set-reset latch then resolved ahead of a slow decision and kicked the regenerative nodes. The latch's
   true sigma at tt rose from 9.23 to 10.12 mV (11.71 mV with XM22 at 2 um, where the bisection jumped
   by whole steps), so the set-reset latch went back to symmetric.
3. Shipped: the sizes above. With the output buffer alone the search bench gave 5.97 to 5.98 ns, with
   XM26 at 5 or 6 um (a taller row) 5.97 ns and up to 11.99 pJ. Regenerative nfets of 0.84/0.3 um gave
   15.5 mV of sensitivity sum at ff_hot, since the decision became erratic near its flip point, and
   0.84/0.18 um gave 10.6 mV with the nfets at 12 % of the variance.

Moving the output buffer next to the set-reset latch took 0.8 fF off q_b but added 3 fF to arm_b, which
switches in every search, so the buffer stays at the end of its row.

The planted slip of the latch's tail no longer brings DONE ahead of the last flag at this point. The
faster latch puts the slipped rows' last flag 0.08 ns before DONE, while the slip still takes the
slowest decision to 6.40 ns, which search_slow_hot catches.
