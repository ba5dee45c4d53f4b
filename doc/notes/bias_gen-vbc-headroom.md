# Bias generator: VBC sank to 0.14 V at ss_cold

## Symptom

A DC run of bias_gen with one row source at ss_cold put VBC at 0.14 V, and the VBC branch's own sink
had 0.12 V across it, deep in triode. The rows still got 9.6 uA, so no bench failed.

## Cause

The VBC branch carried twice IBIAS through a self-cascode whose top device is only 0.42 um wide. At
ss_cold the pfet stack needs most of the 1.62 V supply to carry 20 uA, so its gate falls almost to
ground and leaves nothing for the sink below it.

## Fix

The branch carries one IBIAS. VBC is 0.30 V at ss_cold, 0.60 V at tt and 0.94 V at ff_hot, the sink
is saturated, and the source units keep 0.17 V (fs_cold) to 0.25 V (ff_hot) of drain with the six-unit
bias diode. A wider top device was tried too: VBC rose to 0.40 V but the units' drain fell to 0.13 V.
These are DC runs of bias_gen with one row source at 0.5 V of match line, at each corner.
