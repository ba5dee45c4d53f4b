Design review
=============

The architecture was reviewed before any design work by reviewers who had only the specification and the
plan, and a second reading of the plan raised three more cases. Each finding below gives the case that
failed, how serious it was, what changed, and the bench or run that now covers it. Cases R1 to R9 come from
the first review, C1 to C3 from the second. The whole macro was then reviewed again at typical, with runs
of its own (mismatch seeds at ss_cold, a shortened low phase, other match-line source resistances, planted
measurement errors); its cases are V1 to V9 and M1 to M6 in the second table.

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
       until the flow times the clock gates (open item controller_flow). The controller testbench on the
       model fails any word line that rises on another row than the one written, which a registered
       enable does for zero time at every rising edge; that enable is its planted fault.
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


Review of the whole macro at typical
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The search delay had no room for mismatch: at ss_cold the trip spread with 0.36 ns of sigma, most
       of it from a replica source of one unit, so mean plus 3 sigma came to about 6.05 ns against 6 ns.
       The replica source also sat outside the drawn core.
     - serious
     - The replica source is two units, a row's source, charging two rows' load, so it keeps the half
       rate and matches a row; it sits in the core's source row between rows 0 and 1. The bias diode
       has six units instead of eight and the source units are 1.2 times the diode's unit, so a row
       gets 16 uA: the race is shorter and the units match better. On the drawn core the wiring cost
       about 2 ns at ss_cold, which the detector at twice its currents, a stronger set-reset latch and
       the wider source units won back in part (see the notes on the extracted core).
     - Row search_mismatch_delay (and search_mismatch_margin, status_after_flags_mismatch): the
       one-search deck benches/search_mc.sp, a matched row turning into a single miss at bit 15, 10
       mismatch samples at ss_cold, mean plus 3 sigma at most 6 ns. Met on the schematic (4.65 ns); on
       the extracted core it stands in signoff/pending with its figure.
   * - V2
     - A forced sense corrupted the next search: MLRST discharged the match lines before FORCE arrived,
       and FORCE then held the whole next cycle. TRIP was sampled on the edge that cleared it.
     - serious
     - The detector makes the forced sense itself: a rising CLK edge that finds the flags not latched
       sets the trip latch, and MLRST (CLK and DONE) waits until they are. DONE comes from a dummy
       sense latch at the far end of SAE_R, holds through the high phase and clears when the next search
       starts. The controller registers NOT DONE as FORCED, which marks ADDR and HIT of that edge invalid.
       FORCE and TRIP are gone.
     - search bench cycles 6 (2 ns low phase, forced) and 7 (the search after it): row search_cases
       checks that the forced sense reads what each match line holds, FORCED, and every flag, ADDR and
       HIT of the next search; row status_after_flags holds DONE after the last MATCH edge at every
       corner; the controller's co-simulation bench checks FORCED.
   * - V3
     - The bias input sinks its 10 uA with the clock stopped, and nothing showed the wake-up from a gated
       IBIAS source. The harness had no capacitance on IBIAS.
     - serious
     - The input diode stays on (cutting it inside would act at every trip). The harness carries 0.5 pF
       on IBIAS and a meter, and can gate its source off with the output grounded.
     - Standby bench prints ibias_ua beside idd_ua; wake bench benches/wake.sp (row wake_flagged): after
       a 400 ns stop with the source gated off, every search is right or flagged, and wake_cycles gives
       the cycles to a settled search at each corner (README).
   * - V4
     - The measurement tests passed with broken measurements (first MATCH edge, max and min swapped,
       last SAE crossing, a missing search count taken as 1), and the offset test ran a copy of the deck.
     - serious
     - tests/test_measure.py gives every choice of a worst or an edge a known answer with unequal values
       in both orders; tests/test_offset.sh runs benches/offset.sp itself with only an inserted offset
       changed.
     - make test: each planted error of the review makes a test fail (tried one by one on a copy).
   * - V5
     - The offset figure depended on the bench's match-line source resistance (+136 mV stiff to -9.6 mV
       at 100 kohm), and its mean was reported nowhere.
     - moderate
     - The offset bench drives its match line from a real row of 16 cells with a single miss at bit 15.
       That exposed a reference capacitor 9 fF smaller than the match line, which now matches it.
     - latch_offset_sigma (30 samples at tt); README gives the mean beside the sigma and the flip point
       of a matched row (benches/blocks/offset_matched_tb.sp).
   * - V6
     - The kick cancellation would drift once the core is drawn: the offset moves about 2.5 mV per fF
       between the reference MIM and the match line.
     - moderate
     - The MIM (5.4 um a side, about 62 fF) is sized from the extracted match line of rows 0 and 1
       (22 fF of wire against 11 fF on the drawn reference node); rows 2 to 15 carry the difference,
       11 fF, as their estimated route, and the offset bench's row carries it too. The latch was then
       redrawn as a mirror image of itself, which took its systematic offset from 25 to 69 mV down to
       under 8 mV. Its regenerative nfets grew to 0.72 um2 for the sigma at ff_hot, and went back to
       0.36 um2 under E10, since the sensitivity sum gives them 2 % of the variance.
     - core_offset_sigma on the extracted core at tt, ss_cold and ff_hot (signoff/cam_core.toml).
   * - V7
     - SAE_R, CHGB_R, MLRST_R, ARM_R, VBP, VBC and VREF crossed the rows with no wire load.
     - moderate
     - Every line that runs along the latch column carries 64 um of metal at 0.171 fF/um, scaled by wire,
       from the core's edge past rows 2 to 15, the replica rows and the status latch; DONE too.
     - every macro bench (spice/cam_analog.spice, written by tools/gen_netlists.py).
   * - V8
     - The delay was timed only on flags that change, never on the slowest decision.
     - moderate
     - Search bench cycles where rows 0 and 15 go from matched to a single miss at bit 0 (cycle 3) and at
       bit 15 (cycle 5), and row 1 back from matched to a miss (cycle 4).
     - search_delay and ml_margin at every corner; the one-search deck of V1.
   * - V9
     - CI time grew past its aim with the longer decks and the core's samples.
     - moderate
     - The mismatch row runs a one-search deck; the core's configuration runs beside the macro's on the
       cores that the memory leaves (tools/run_signoff), with the job counts taken from the machine.
     - .ci/run prints each stage's time and its CPU time; the README gives CI's wall time.
   * - M1
     - VBC settled at 0.14 V at ss_cold, putting its own sink in triode.
     - minor
     - The VBC branch carries one IBIAS: 0.30 V at ss_cold.
     - DC runs in the note on VBC headroom; search and function benches at ss_cold.
   * - M2
     - With the clock stopped high, the bias and detector draw about 89 uA at tt.
     - minor
     - The pin table states that a stopped clock is held low.
     - README pins table; the datasheet's pins and its section on a stopped clock.
   * - M3
     - With VREF at 0 V the detector pulsed SAE three or four times in every high phase.
     - minor
     - SAE is the NOR of the latch and MLRST, so restore gates it off. A balanced status dummy then
       stalled the reset with VREF at 0 V; it now has a skew towards VREF, DECIDED (either decision)
       releases the reset, and DONE rises only on a decided miss, so a search with VREF at 0 V is
       flagged by FORCED.
     - benches/blocks/vref_missing_tb.sp in make crossings: no SAE in restore, one in every search,
       DECIDED in every search and DONE low, at every crossing; benches/blocks/status_threshold_tb.sp
       for the dummy's threshold. The datasheet gives the VREF range, 0.10 V to 0.20 V at every corner,
       from the search bench swept by tools/pin_sweep.py. The controller testbench checks the search
       with VREF at 0 V, and tests/test_logic_bench.sh plants a model whose DONE ignores VREF.
   * - M4
     - search.sp and standby.sp claimed the detector starts tripped but set the armed state, so each run
       made a stray search at t = 0.
     - minor
     - benches/gen_benches.py starts every bench in the stopped state after a search: detector tripped,
       status set, every flag held, the IBIAS pin at its level.
     - every macro bench.
   * - M5
     - Several key sizes had no reason beside them.
     - minor
     - Reasons added for the row and replica source units, the detector's pair and mirror, the VBC
       triode device and the bias sinks.
     - spice/ files.
   * - M6
     - The energy split pointed at the latches (5.7 pJ of 10.9 pJ).
     - minor
     - The latch input pair and tail are half size (2.4 pJ less a search on the schematic). The drawn
       core later added about 3 pJ of wiring and faster, hungrier detector and latch stages; the
       detector's comparator now runs only while the sources charge, and the second replica row holds
       its search lines, so the macro stays under 12 pJ.
     - search_energy at tt; latch_offset_sigma.


Review of the drawn core and the whole macro
--------------------------------------------

The landed tree with the drawn core was run again and read as a design review: a clean-clone CI run, the
energy deck with the rows' latch wire, the search deck with the detector, bias and latch nodes saved, ten
mismatch seeds at ss_cold, each latch device's offset sensitivity, the core's extraction net by net, and
planted errors in copies of the measurement scripts. Its cases are E1 to E9, and E10 and E11 came later.
Several of their fixes form the second cut of the row periphery, which was built but missed the energy
and delay limits once drawn (the note "Row tile: the second cut missed the energy and delay limits once
drawn"); those cases stay open here, and signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Rows 2 to 15 are simulated without the wire that their latches carry. With it the energy rises
       from 11.95 pJ to 14 to 16 pJ.
     - serious
     - Open. A drawn row tile stepped for every row is the fix; its first drawing gave 13.7 pJ at tt.
     - To come: search_energy, search_delay and search_mismatch_delay with every row's tile extracted.
   * - E2
     - The latch's true offset sigma is about 10 mV by design, because the regenerative pfets reach the
       input nearly ungained and the minimum switches add 2 to 3 mV.
     - serious
     - Open in the macro. `make offset-sigma` (tools/offset_sigma.py) now gives the true sigma as a
       sensitivity sum over every device. A double-tail latch reached 5.5 to 6.4 mV on the schematic.
     - core_offset_sigma, and core_offset_sigma_row1 and sense_latch_offset in signoff/pending;
       `make offset-sigma`, with its figures in the datasheet.
   * - E3
     - The core's offset bench bisected both rows in one run, and row 1 was judged nowhere.
     - serious
     - The bench bisects one row at a time with the other held 100 mV under the reference, and refuses a
       decision that is not monotonic 1.5 and 5 mV either side of the flip point.
     - tests/test_core_offset.sh plants a non-monotonic decision; row core_offset_sigma_row1 at ff_hot
       (in signoff/pending with its figure).
   * - E4
     - The sense comes about 2 ns later than the margin needs, with a matched match line at four times
       VREF.
     - serious
     - Open in the macro. The search bench now prints matched_ml_mv, the lowest matched line at the
       sense, at every corner.
     - search_mismatch_delay in signoff/pending; matched_ml_mv.
   * - E5
     - The held bias does not hold, so the bias runs 14 ns of every cycle (1.78 pJ).
     - serious
     - Open in the macro. The search bench now prints vbp_step_mv and vbc_step_mv, the bias lines at the
       start of the race against their settled values.
     - vbp_step_mv and vbc_step_mv at every corner; search_energy.
   * - E6
     - The drawn core is not pitch-matched, and its script holds a channel router, a port escaper and a
       second primitive library.
     - serious
     - Open. The row tile's first drawing is described in the note on the second cut.
     - To come: DRC and LVS of cam_core and of the tile.
   * - E7
     - The one-search mismatch deck never judged its flags.
     - serious
     - Rows hold search_mc.errors at 0 over the samples at ss_cold and at 85 C.
     - search_mismatch_errors and search_slow_hot_errors; tests/test_measure.py plants a missing flag.
   * - E8
     - No circuit fault is shown to move a figure of the model, and latch_tail_narrow was caught by
       24 ps only.
     - serious
     - latch_tail_narrow has a second entry on search_slow_hot. The model bench prints its fitted
       figures (i_row_ua, r_stack_kohm, replica_ratio). A row on one of them with a fault aimed at it is
       open.
     - faults of signoff/cam.toml.
   * - E9
     - Figures named no run or the wrong one, and the 2-core CI time was CPU time halved.
     - moderate
     - The README names the run of every figure, and its 2-core time is called an estimate.
     - README and datasheet.
   * - E10
     - The search bench at ss, 85 C gave 6.02 ns: a single miss decided late.
     - moderate
     - Smaller regenerative nfets and an output buffer with a low threshold (5.93 ns).
     - search_delay_slow_hot.
   * - E11
     - Documents called the latch offset row met, from a low draw, and gave no load for MATCH and DONE.
     - moderate
     - They give the latch's true sigma beside its seeds' figure, and the loads timed into.
     - README and datasheet; sense_latch_offset in signoff/pending.
