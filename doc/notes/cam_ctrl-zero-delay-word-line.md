# Word-line pulse of a flip-flop decode is invisible in co-simulation

## Symptom

We planted the decode that the design review rejected (a word-line enable registered at the rising edge and ANDed with CLK) in a copy of the controller and ran the controller testbench on it. It printed `failures = 0`, as the real controller does. WL5 stayed at 0 V in the cycle that writes row 6, and WL6 rose 0.26 ns after CLK.

## Cause

Icarus evaluates the RTL with zero delay, so the registered enable changes at the same instant as CLK and the pulse on the old row has zero width. d_cosim then applies the same 0.2 ns delay to every output, and a zero-width pulse never reaches the output bridge.

## Consequence

The testbench shows that the co-simulated controller has no word-line pulse, but it does not prove that the hardware has none. That rests on the structure of the RTL (enables decoded from the pins and held by a latch that is transparent while CLK is low, `WL = CLK & enable_held`) and on the timing of the clock gates in the flow. Once the RTL is mapped to sky130_fd_sc_hd__dlclkp, the flow must check the enable setup to the rising edge of CLK at each clock gate.

## The testbench on the model

The testbench around the model (benches/logic/cam_ctrl_tb.sv) does see the pulse. In Icarus the old row's word line still rises with CLK and falls when the register loads, both within the time step of the rising edge, and the testbench's word-line monitors catch that rising edge. The model also writes the new bit-line word into the old row at that instant, so later searches go wrong as well. The planted fault tests/faults/ctrl_word_line_enable_registered.patch is this decode.
