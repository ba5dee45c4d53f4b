# Word lines 1.45 ns after CLK in the first pass of the stock flow

The first pass of the controller through the stock OpenROAD flow missed the word lines' limit of 1.0 ns
from CLK at the slow corner: WL12 followed the falling edge of CLK 1.45 ns later, slack -0.45 ns in the
final report. The repair after CTS, which could only resize cells, had taken it from -0.75 to -0.58 ns.

**Cause.** CTS sees the 16 clock gates as macro sinks and clusters them in fours by default. The placer
had spread them towards their word-line pins, which the pin placer had put on three edges of the
die, so CTS built three levels of buf_16 in front of them (0.85 ns). The flow's port buffering then put a
buf_2 between each gate and its pin (0.27 ns), beside the gate's own 0.27 ns.

**Fix.** Pin sides in flow/pins.tcl: CLK and WL[15:0] on the left edge, so the gates sit between the two;
port buffers on the inputs only (BUFFER_PORTS_ARGS = -inputs), so each gate drives its word-line pin;
and one cluster of all 16 gates (CTS_ARGS with -macro_clustering_size 16), which puts one clkbuf_16
in front of them. CLK to WL is then 0.81 to 0.84 ns at the slow corner with the derate, and the
registered outputs follow CLK by 1.66 ns at most, behind their own tree of three buffers.
