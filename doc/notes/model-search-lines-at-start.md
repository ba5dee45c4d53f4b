# Model: search lines unknown until KEY first changes

## Symptom

The reset test (benches/logic/cam_ctrl_reset_tb.sv) holds KEY at 0x0F0F from power-up and writes no
word. After its first search every row of the model flagged, and HIT came out 1.

## Cause

The model copies KEY to its search lines in `always @(KEY)`, which runs only when KEY changes. With KEY
held from time 0 the search lines stay unknown. `missing_bits` compares with `!==`, and an unknown
stored bit against an unknown search-line bit compares as equal, so a row never written counts no
missing bit and charges like a matching row.

## Fix

Each search line of the model is now a continuous assignment from its KEY bit, which follows KEY from
time 0 with the inertial rising or falling delay of the line. `missing_bits` counts a bit as missing
whenever the XOR of the stored and the search-line bit is not a known 0, so an unknown on either side is
a miss and a row never written never flags, as the note on the model's missing bits intends.

The reset test is not affected, because a flag of 1 is a known value and it counts only unknown outputs.
The controller testbench changes KEY at its first falling edge and does not meet the problem.
