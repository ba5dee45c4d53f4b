# Bias generator layout shorted DP to DC in the cascode channel

## Symptom

The first LVS of the drawn bias generator (`signoff extract` on a scratch configuration) merged DP and
DC into one net.

## Cause

The cascode row and the mixed row of switches face each other across one channel, and both carry
their drain strips into it on metal1. The drain of XHP2 (DP) climbs to the DP track, and the drain of
XMD1 (DC) comes down past it to the DC track below. The two stood 50 nm apart in x, so their metal1
overlapped between the two tracks. Magic's DRC saw one shape and raised nothing.

## Fix

The p side of the mixed row now starts 2 um right of the n side instead of 1 um, which puts every
strip that climbs past the DC track at least 0.5 um away from the self-cascode drains. Where two rows
share a channel, a strip from one row may only pass the via height of a facing strip from the other
row if the two are at least 0.4 um apart in x. The trip detector places its clamps between the X
drains of the pair for the same reason.
