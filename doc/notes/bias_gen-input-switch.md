# Switching the IBIAS input upset the bias at every restart

## Symptom

Two versions of an input switch were tried. An nfet between the IBIAS pin and the input diode could
not pass 10 uA at 0.8 V from a 1.62 V gate at ss_cold, and the pin rose to 2.6 V. A switch in the diode's
source worked in DC, but at each restart VBC fell to 0.30 V and was still 50 mV low when the search
began (tt).

## Cause

In power-down the pin rises to the compliance of the IBIAS source and the pin capacitance (0.5 pF in the
testbench) charges with it. When the switch closes, every sink sees that voltage on its gate until the
diode discharges the pin, so VBP and VBC are pulled far below their levels. VBP recovers in about 2 ns,
but the VBC self-cascode is slow to come back up.

## Fix

The input diode now stays on. The sink gates never move, the mirror branches are opened by their own
drain switches and hold gates, and VDD carries no bias current in power-down. The IBIAS source's
10 uA then flows to VSS while the clock is stopped. It comes from the IBIAS source, not from VDDA,
so the standby row, which reads the analog supply, does not see it; a system that must save those
10 uA turns its own bias source off.
