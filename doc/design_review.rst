Design review
=============

The architecture was reviewed before any design work by reviewers who had only the specification and the
plan, and a second reading of the plan raised three more cases. Each finding below gives the case that
failed, how serious it was, what changed, and the bench or run that now covers it. Cases R1 to R9 come from
the first review, C1 to C3 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Latch kickback lands on the high-impedance match line alone (about 4 to 20 fC into 66 fF) while the
       decoupled VREF barely moves, so a single miss at sf_hot reads above VREF and flags.
     - serious
     - Each sense latch samples VREF on its own MIM capacitor of about C_ML during restore and floats it
       for the search, so both inputs take the same kick. A delayed dummy switch takes back the sampling
       switch's channel charge.
     - search bench, kick_mv (latch input difference 0.2 ns after SAE, right sign), every corner;
       function bench single misses at bit 0 and bit 15; offset bench includes the switch and capacitor.
   * - R2
     - Word line of the row written in the previous cycle pulses at the rising edge, for the flip-flop's
       clock-to-output time, while the bit lines already carry the next word.
     - serious
     - Each word line is a clock gate whose enable latch is transparent while CLK is low and decodes the
       pins, so a word line rises only after its own enable is held and falls with CLK.
     - function bench writes 0x00FF to row 5 and 0xFF00 to row 6 back to back and reads every word after
       the last write; controller co-simulation bench checks WL5 stays low while row 6 is written. The
       co-simulated RTL runs with zero delay, so the pulse itself is judged by the structure of the RTL
       until the flow times the clock gates (open item controller_flow).
   * - R3
     - Write data changes at the falling edge while the word line is still high, so the word just
       written takes the next data.
     - serious
     - WDATA is registered at the rising edge; the bit lines move only at the start of a high phase.
     - function bench (write inputs change at every falling edge, also in cycles with WE low);
       controller co-simulation bench (BLD moves only after a rising edge).
   * - R4
     - A NAND SR latch behind a PMOS-input StrongARM sees its forbidden state during every reset, so MATCH
       reads all ones in the high phase and every flag buffer toggles.
     - moderate
     - NOR SR latch, which holds while both StrongARM outputs are low.
     - function bench checks MATCH 2 ns before the end of the following high phase; energy bench.
   * - R5
     - After a pause VBP and VBC sit near the rail and must slew about 1 V on the diode current, 20 to
       25 ns against a 10 ns restore phase, so the replica trips late and the forced sense reads
       discharging match lines.
     - serious
     - Power-down opens series switches only, so the bias gates keep their charge; the pfet diode runs at
       four times the row unit current so a wake-up from the rail fits in the restore phase.
     - function bench starts from a stopped clock with VBP and VBC at the rail (.ic) and searches in its
       first cycle, and searches again right after a 60 ns stop mid-run.
   * - R6
     - The powered-down detector leaves its stage outputs and the TRIP latch input floating, drawing
       current at ff_hot and able to set TRIP at restart.
     - moderate
     - Switches on the bias enable clamp every comparator stage output to the not-tripped level.
     - standby bench starts the detector's inner nodes at mid-rail with the clock stopped;
       function bench's searches after each stop.
   * - R7
     - Match-line capacitance is about 66 fF, not 45 fF (wire at minimum pitch with two neighbours, the
       conducting stack of every cell).
     - moderate
     - Budgets carry 66 fF; the schematic carries 0.171 fF/um times the corner parameter wire.
     - search and energy benches measure the real delay and energy.
   * - R8
     - Search delay at ss_cold is about 5 ns, not 4 ns, so the stretch goal is out of reach of the budget.
     - moderate
     - Worst-corner budget of 5 ns against 6 ns; the 4 ns stretch is recorded as expected to be unmet.
     - search_delay and search_delay_stretch rows.
   * - R9
     - CI time exceeds the plan once planted faults and five-corner function runs are counted.
     - moderate
     - Faults are never aimed at the function rows; the function bench checks each written word in its
       own cycle and once more after the last write.
     - .ci/run prints each stage's time.
   * - C1
     - The race start (charge enable and match-line reset) passed through the co-simulated controller,
       whose 0.2 ns bridge stands for a routed path of about 1.4 ns at the slow corner (input buffer,
       clock tree, gate, output buffer), so the delay printed from the schematic was too small.
     - serious
     - The phase edges no longer pass the controller. The trip detector derives the match-line reset,
       ARM and the source enable from the CLK pin with its own gates, and the control-line buffers carry
       them across the rows. The controller only registers FORCE, the word lines, the write data and
       ADDR/HIT, none of which is in the search path.
     - search bench delay at every corner includes the whole analog path from the CLK pin; a CLK-to-output
       limit on FORCE and the word lines waits for the flow (open item controller_flow).
   * - C2
     - The offset bisection with alterparam and reset could draw new mismatch at every step and print too
       small a sigma.
     - serious
     - The bisection steps the input source with alter and reruns the transient without a reset, so every
       step sees the same sample.
     - tests/test_offset.sh recovers a known inserted offset of +15 mV and -15 mV on the schematic;
       offset bench, 30 samples.
   * - C3
     - Most stored words were never read after the later writes, so a disturb of an earlier row by a later
       write would go unseen.
     - moderate
     - After the last write the function bench searches for each of the 16 words once (rows 15 to 0), at
       every corner.
     - function bench, cycles 16 to 31.
