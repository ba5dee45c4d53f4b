# Constraints of the CAM controller (rtl/cam_ctrl.sv) in the macro, read by the stock OpenROAD flow.
# CLK high restores and writes, CLK low searches: the clock rises at 0 and falls at 10 ns.

set period 20.0
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# 5% derate on cell and net delays, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. The macro's flags and status come from its latches, the system's inputs from a
# buffer; each output drives a word-line or bit-line driver's input (2 to 3 fF) or a cell of the
# system, through about 20 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# The macro's flags and status, timed from the CLK pin, where the macro takes its clock too: the
# controller's own clock tree counts against the hold of its registers, as it does in silicon.
# Numbers from benches/search.sp, the search bench of signoff/cam.toml on the extracted core with
# the controller co-simulated, run on 2026-12-22 at ss_cold and ff_hot, read between 50% points.
# Latest edge after CLK falls, at ss_cold: MATCH 6.22 ns, DONE (its rise) 6.69 ns.
set_input_delay -clock CLK -clock_fall -max 6.3 [get_ports {MATCH[*]}]
set_input_delay -clock CLK -clock_fall -max 6.7 [get_ports DONE]
# Earliest edge after CLK rises, at ff_hot, in the search whose sense the detector forces at that edge:
# MATCH 0.94 ns, DONE (its late rise) 1.45 ns. DONE falls only after CLK falls, 0.58 ns later at ff_hot.
set_input_delay -clock CLK -min 0.9 -add_delay [get_ports {MATCH[*]}]
set_input_delay -clock CLK -min 1.4 -add_delay [get_ports DONE]

# The system's write port, sampled at the rising edge: launched by the system's own registers at the
# rising edge, it is given a fifth of the period to arrive, and at least 0.5 ns of hold.
set writes [get_ports {WE WADDR[*] WDATA[*]}]
set_input_delay -clock CLK -max [expr {$period * 0.2}] $writes
set_input_delay -clock CLK -min 0.5 $writes

# Registered outputs. ADDR, HIT and FORCED go to the system, which samples them at the next rising
# edge and keeps a fifth of the period; BLD must reach the bit-line drivers within 2 ns of the rise,
# as the word is written in that high phase.
set_output_delay -clock CLK -max [expr {$period * 0.2}] [get_ports {ADDR[*] HIT FORCED}]
set_output_delay -clock CLK -max [expr {$period - 2.0}] [get_ports {BLD[*]}]
set_output_delay -clock CLK -min 0 [get_ports {ADDR[*] HIT FORCED BLD[*]}]

# The word lines are the gated clock itself: each edge must follow CLK's within 1.0 ns, which binds at
# the slow corner. The output delay of 0 holds each edge after CLK's; for setup the limit overrides it.
set_output_delay -clock CLK 0 [get_ports {WL[*]}]
set_max_delay 1.0 -from [get_ports CLK] -to [get_ports {WL[*]}]
