// Real-valued model of the analog CAM macro (cam_analog): cells, drivers, match-line race, replica trip
// detector, sense latches and the flags-latched status. Each match line obeys C_ML dV/dt = I_ROW - V/R,
// where R is the stack resistance over the number of missing bits, and the replica line charges at
// REPLICA_RATIO times the row rate until it crosses VREF plus the detector's offset. The latches then
// compare every match line with VREF plus their offset and flip after a regenerative delay, which
// differs for a rising and a falling flag. The status dummy compares VREF with ground: it marks the
// flags latched once the slowest has decided, and it raises DONE only when VREF is above its threshold,
// so a search with VREF missing or far below its range is flagged as forced.
// Parameters have design values here and are replaced by fitted ones through plusargs (+i_row=...).

`timescale 1ns / 1ps

module cam_macro (
    input  logic        CLK,
    input  logic [15:0] KEY,
    input  logic [15:0] WL,
    input  logic [15:0] BLD,
    input  real         VREF,
    input  real         IBIAS,
    output logic [15:0] MATCH,
    output logic        DONE
);

    // parameters, SI units except delays in ns
    real i_row         = 16e-6;   // row current at IBIAS_NOMINAL
    real c_ml          = 62e-15;  // match-line capacitance
    real r_stack       = 3e3;     // one conducting compare stack at the sense level
    real v_max         = 1.0;     // source compliance
    real replica_ratio = 0.5;     // replica rate over a row's rate
    real det_offset    = 0.0;     // detector input offset, V
    real latch_offset  = 0.0;     // latch input offset, V
    real d_start       = 0.30;    // CLK fall to sources on
    real d_sl          = 0.30;    // rising KEY edge to the far end of its search lines
    real d_sl_fall     = 0.30;    // falling KEY edge to the far end
    real d_det         = 0.60;    // replica crossing to SAE at the far latch
    real d_forced      = 0.30;    // CLK rise to SAE of a forced sense
    real d_latch       = 0.50;    // SAE to a rising MATCH at an input of dv_latch
    real d_latch_fall  = 0.50;    // SAE to a falling MATCH at an input of dv_latch
    real dv_latch      = 0.10;
    real tau_latch     = 0.05;    // regeneration time constant
    real d_status      = 0.10;    // last MATCH to DONE
    real d_clear       = 0.30;    // CLK fall to DONE low
    real d_reset       = 0.50;    // CLK rise (with the status decided) to discharged match lines
    real v_status      = 0.04;    // VREF below which the status dummy decides a match and DONE stays low

    localparam real IBIAS_NOMINAL = 10e-6;
    localparam real STEP = 0.005;  // ns

    initial begin
        void'($value$plusargs("i_row=%f", i_row));
        void'($value$plusargs("c_ml=%f", c_ml));
        void'($value$plusargs("r_stack=%f", r_stack));
        void'($value$plusargs("v_max=%f", v_max));
        void'($value$plusargs("replica_ratio=%f", replica_ratio));
        void'($value$plusargs("det_offset=%f", det_offset));
        void'($value$plusargs("latch_offset=%f", latch_offset));
        void'($value$plusargs("d_start=%f", d_start));
        void'($value$plusargs("d_sl=%f", d_sl));
        void'($value$plusargs("d_sl_fall=%f", d_sl_fall));
        void'($value$plusargs("d_det=%f", d_det));
        void'($value$plusargs("d_forced=%f", d_forced));
        void'($value$plusargs("d_latch=%f", d_latch));
        void'($value$plusargs("d_latch_fall=%f", d_latch_fall));
        void'($value$plusargs("dv_latch=%f", dv_latch));
        void'($value$plusargs("tau_latch=%f", tau_latch));
        void'($value$plusargs("d_status=%f", d_status));
        void'($value$plusargs("d_clear=%f", d_clear));
        void'($value$plusargs("d_reset=%f", d_reset));
        void'($value$plusargs("v_status=%f", v_status));
    end

    // stored words, written while the word line is high
    logic [15:0] word [16];

    always @(WL or BLD) begin
        for (int row = 0; row < 16; row++)
            if (WL[row])
                word[row] = BLD;
    end

    // search lines at the far end of the array
    // Continuous assignments follow KEY from time 0, so a key held from power-up still reaches the rows,
    // and their delays are inertial: a key bit that changes again before its line settles leaves no
    // stale value behind.
    wire [15:0] sl;

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : search_line
        assign #(d_sl, d_sl_fall) sl[bit_index] = KEY[bit_index];
    end

    // phases: sources charge from d_start after the fall until the sense
    logic charging = 1'b0;
    logic sensed   = 1'b1;
    logic reset    = 1'b0;
    logic decided;                 // the status dummy has decided, either way

    always @(negedge CLK) begin
        sensed <= #(d_start) 1'b0;
        charging <= #(d_start) 1'b1;
        decided <= #(d_clear) 1'b0;
        DONE <= #(d_clear) 1'b0;
    end

    // MLRST = CLK and decided
    always @(posedge CLK or posedge decided)
        if (CLK && decided)
            reset <= #(d_reset) 1'b1;

    always @(negedge CLK)
        reset <= 1'b0;

    // match-line race, C_ML dV/dt = I - V misses/R, each step by its exact solution
    real ml [16];
    real rml;
    real i_source;
    real current;
    real settled;
    real tau;
    int misses;

    initial begin
        for (int row = 0; row < 16; row++)
            ml[row] = 0.0;
        rml = 0.0;
    end

    // Icarus miscounts $countones of an expression, so the bits are counted one by one. An unknown
    // stored or search-line bit counts as missing, so a row never written never flags.
    function automatic int missing_bits(input logic [15:0] stored, input logic [15:0] key);
        missing_bits = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ((stored[bit_index] ^ key[bit_index]) !== 1'b0)
                missing_bits++;
    endfunction

    always #(STEP) begin
        i_source = i_row * IBIAS / IBIAS_NOMINAL;
        for (int row = 0; row < 16; row++) begin
            if (reset)
                ml[row] = 0.0;
            else if (charging) begin
                misses = missing_bits(word[row], sl);
                current = (ml[row] < v_max) ? i_source : 0.0;
                if (misses == 0)
                    ml[row] += current * STEP * 1e-9 / c_ml;
                else begin
                    settled = current * r_stack / misses;
                    tau = r_stack * c_ml / misses;
                    ml[row] = settled + (ml[row] - settled) * $exp(-STEP * 1e-9 / tau);
                end
            end
        end
        if (reset)
            rml = 0.0;
        else if (charging && rml < v_max)
            rml += replica_ratio * i_source * STEP * 1e-9 / c_ml;
    end

    // replica trip, or a forced sense at the rising edge
    event sense;

    always @(posedge charging or rml) begin
        if (charging && !sensed && rml >= VREF + det_offset) begin
            sensed = 1'b1;
            #(d_det) -> sense;
        end
    end

    always @(posedge CLK) begin
        if (charging && !sensed) begin
            sensed = 1'b1;
            #(d_forced) -> sense;
        end
    end

    // latches: the decision against VREF, delayed by regeneration from the input difference
    real decision_delay [16];
    real last_delay;
    real difference;
    real magnitude;

    always @(sense) begin
        charging = 1'b0;
        last_delay = 0.0;
        for (int row = 0; row < 16; row++) begin
            difference = ml[row] - VREF - latch_offset;
            magnitude = (difference < 0.0) ? -difference : difference;
            if (magnitude < 1e-6)
                magnitude = 1e-6;
            decision_delay[row] = ((difference > 0.0) ? d_latch : d_latch_fall) + tau_latch * $ln(dv_latch / magnitude);
            if (decision_delay[row] < 0.0)
                decision_delay[row] = 0.0;
            MATCH[row] <= #(decision_delay[row]) (difference > 0.0);
            if (decision_delay[row] > last_delay)
                last_delay = decision_delay[row];
        end
        decided <= #(last_delay + d_status) 1'b1;
        if (VREF > v_status)
            DONE <= #(last_delay + d_status) 1'b1;
    end

endmodule
