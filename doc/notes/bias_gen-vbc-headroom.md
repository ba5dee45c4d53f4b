# Bias generator: VBC sank to 0.14 V at ss_cold, then woke too slowly at one IBIAS

## Symptom

A DC run of bias_gen with one row source at ss_cold put VBC at 0.14 V, and the VBC branch's own sink
had 0.12 V across it, deep in triode. The rows still got 9.6 uA, so no bench failed.

## Cause

The VBC branch carried twice IBIAS through a self-cascode whose top device was only 0.42 um wide. At
ss_cold the pfet stack needed most of the 1.62 V supply to carry 20 uA, so its gate fell almost to
ground and left nothing for the sink below it.

## First fix, and what it broke

The branch first went down to one IBIAS: VBC sat at 0.30 V at ss_cold, 0.60 V at tt and 0.94 V at
ff_hot. With the wider source units and the drawn core's wire on VBC (about 35 fF), the function bench
then failed its first search at ss_cold: it starts from a stopped clock with VBP and VBC at the rail, and
10 uA could not bring VBC down within the first restore phase, so that search was forced and read row 0
as a miss.

## Fix

The branch is back at twice IBIAS, with the top device at 0.84 um. DC runs give VBC 0.27 V at ss_cold
with the sink saturated and 0.24 V of drain left to the source units, and the function bench reads every
search right at every corner. The second 10 uA costs about 0.26 pJ a search.
