# Pin sides of the controller, facing the parts of the macro that each group meets (IO_CONSTRAINTS).
# CLK comes in beside the word lines, so that the clock gates sit between the two and CLK to WL
# stays short; the flags and status come from the sense latches at the row ends, the write data
# goes to the bit-line drivers, and the rest is the system's.
set_io_pin_constraint -pin_names {CLK WL[*]} -region left:*
set_io_pin_constraint -pin_names {MATCH[*] DONE} -region right:*
set_io_pin_constraint -pin_names {BLD[*]} -region bottom:*
set_io_pin_constraint -pin_names {WE WADDR[*] WDATA[*] ADDR[*] HIT FORCED} -region top:*
