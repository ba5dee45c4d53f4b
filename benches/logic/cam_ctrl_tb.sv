// Self-checking testbench of the controller on the real-valued macro model, 50 MHz.

`timescale 1ns / 1ps

module cam_ctrl_tb;

    localparam real VREF_DESIGN = 0.2;
    localparam real HIGH_NS = 10.0;

    // pins
    logic        CLK = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  WADDR = 4'd0;
    logic [15:0] WDATA = 16'h0000;
    logic [15:0] KEY = 16'h0000;
    real         VREF = VREF_DESIGN;
    real         IBIAS = 10e-6;

    logic [15:0] WL;
    logic [15:0] BLD;
    logic [15:0] MATCH;
    logic        DONE;
    logic        FORCED;
    logic [3:0]  ADDR;
    logic        HIT;

    cam_system system (.*);

    logic [15:0] words [16];

    // reference: the words as written, rows never written have no known flag
    logic [15:0] stored [16];
    logic [15:0] written = 16'h0000;

    // expected outcome of the last search, checked up to the next rising edge; -1 leaves ADDR or HIT open
    string       search_case = "start-up";
    logic        searched = 1'b0;
    logic [15:0] search_flags;
    logic [15:0] search_known;
    logic        search_forced;
    int          search_addr;
    int          search_hit;

    // this cycle's write, for the word-line monitors (row -1 for none)
    string       cycle_case = "start-up";
    int          write_row = -1;
    realtime     rise_time = -1.0;
    real         low_left = 20.0;

    int failures = 0;
    int checks = 0;

    task automatic mismatch(input string name, input string quantity, input string detail);
        failures++;
        $display("FAIL at %0.2f ns, %s, %s: %s", $realtime, name, quantity, detail);
    endtask

    function automatic int distance(input logic [15:0] a, input logic [15:0] b);
        distance = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (a[bit_index] != b[bit_index])
                distance++;
    endfunction

    function automatic logic among_words(input logic [15:0] key);
        among_words = 1'b0;
        for (int row = 0; row < 16; row++)
            if (words[row] == key)
                among_words = 1'b1;
    endfunction

    // a case must test what its name says
    task automatic intent(input string name, input logic holds);
        checks++;
        if (!holds)
            mismatch(name, "case", "the words do not give this case");
    endtask

    // expected flags, lowest matching row and hit of a search
    task automatic expect_search(input string name, input logic [15:0] key, input logic forced);
        search_case = name;
        searched = 1'b1;
        search_forced = forced;
        search_known = written;
        search_addr = -1;
        search_hit = -1;
        for (int row = 0; row < 16; row++)
            search_flags[row] = written[row] && stored[row] === key;

        if (search_flags != 16'h0000)
            search_hit = 1;
        else if (written == 16'hFFFF)
            search_hit = 0;

        for (int row = 15; row >= 0; row--)
            if (search_flags[row])
                search_addr = row;
        for (int row = 0; row < 16; row++)
            if (!written[row] && row < search_addr)
                search_addr = -1;
    endtask

    task automatic check_flags(input string when);
        checks++;
        if ((MATCH & search_known) !== (search_flags & search_known))
            mismatch(search_case, "MATCH",
                     $sformatf("MATCH %b %s, expected %b on rows %b", MATCH, when, search_flags, search_known));
    endtask

    task automatic check_word_lines(input string when);
        logic [15:0] expected;
        expected = (CLK && write_row >= 0) ? 16'(1) << write_row : 16'h0000;
        checks++;
        if (WL !== expected)
            mismatch(cycle_case, "WL", $sformatf("WL %b %s, expected %b", WL, when, expected));
    endtask

    task automatic check_results();
        checks++;
        if (FORCED !== search_forced) begin
            mismatch(search_case, "FORCED",
                     $sformatf("FORCED %b, expected %b (ADDR %0d, HIT %b)", FORCED, search_forced, ADDR, HIT));
            return;
        end
        if (search_forced)
            return;
        checks++;
        if (search_hit >= 0 && HIT !== 1'(search_hit))
            mismatch(search_case, "HIT", $sformatf("HIT %b, expected %0d", HIT, search_hit));
        checks++;
        if (search_addr >= 0 && ADDR !== 4'(search_addr))
            mismatch(search_case, "ADDR", $sformatf("ADDR %0d, expected %0d", ADDR, search_addr));
    endtask

    // word lines rise only at a rising edge, on the row written in that cycle, and fall with CLK
    for (genvar row = 0; row < 16; row++) begin : word_line
        always @(posedge WL[row]) begin
            checks++;
            if (CLK !== 1'b1 || $realtime != rise_time || row != write_row)
                mismatch(cycle_case, "WL", $sformatf("WL%0d rose with CLK %b, %0.2f ns after the edge, row %0d written",
                                                     row, CLK, $realtime - rise_time, write_row));
        end

        always @(negedge WL[row]) begin
            checks++;
            if (CLK !== 1'b0)
                mismatch(cycle_case, "WL", $sformatf("WL%0d fell while CLK was high", row));
        end
    end

    // registered outputs move only at a rising edge
    always @(BLD or ADDR or HIT or FORCED) begin
        checks++;
        if ($realtime != rise_time)
            mismatch(search_case, "outputs",
                     $sformatf("BLD, ADDR, HIT or FORCED moved %0.2f ns after the edge", $realtime - rise_time));
    end

    // end of the low phase, the rising edge and the results of the search before it
    task automatic rising_edge();
        if (searched && !search_forced && low_left > 2 * HIGH_NS) begin
            #(HIGH_NS - 0.5);
            check_flags("while the clock is stopped");
            #(low_left - HIGH_NS);
            check_flags("at the end of the stop");
            check_word_lines("at the end of the stop");
            #0.5;
        end else if (searched && !search_forced) begin
            #(low_left - 0.5);
            check_flags("0.5 ns before the rising edge");
            check_word_lines("0.5 ns before the rising edge");
            #0.5;
        end else
            #(low_left);

        rise_time = $realtime;
        CLK = 1'b1;
        VREF = VREF_DESIGN;
        #1.0;
        if (searched)
            check_results();
        check_word_lines("1 ns after the rising edge");
    endtask

    // One clock cycle: the write of its high phase, then the search of its low phase. Write inputs
    // change at the falling edge before, KEY at its own falling edge. A disturbed cycle moves WE,
    // WADDR and WDATA in the middle of the high phase, which must not reach the macro.
    task automatic cycle(input string name, input logic write, input logic [3:0] row, input logic [15:0] word,
                         input logic [15:0] key, input real low = 10.0, input real vref = VREF_DESIGN,
                         input logic forced = 1'b0, input logic disturb = 1'b0);
        cycle_case = name;
        WE = write;
        WADDR = write ? row : key[3:0];
        WDATA = write ? word : ~key;
        write_row = write ? int'(row) : -1;

        rising_edge();
        if (write) begin
            checks++;
            if (BLD !== word)
                mismatch(name, "BLD", $sformatf("BLD %h, expected %h", BLD, word));
            stored[row] = word;
            written[row] = 1'b1;
        end

        if (disturb) begin
            #4.0;
            WE = 1'b1;
            WADDR = row ^ 4'b0101;
            WDATA = ~word;
            #(HIGH_NS - 6.5);
        end else
            #(HIGH_NS - 2.5);
        check_word_lines("1.5 ns before the falling edge");
        if (searched && !search_forced)
            check_flags("in the following high phase");
        #1.5;

        // falling edge and search
        CLK = 1'b0;
        KEY = key;
        VREF = vref;
        expect_search(name, key, forced);
        low_left = low;
    endtask

    task automatic search(input string name, input logic [15:0] key);
        cycle(name, 1'b0, 4'd0, 16'h0000, key);
    endtask

    initial begin
        words = '{16'h1E5A, 16'h8001, 16'h7F3C, 16'h5A5A, 16'h00FF, 16'hFF00, 16'h3C3C, 16'h5A5A,
                  16'hC0DE, 16'h1234, 16'hA5F0, 16'h0F0F, 16'h5A5A, 16'hE00B, 16'h6B29, 16'h9DC4};

        // writes, each searched in its own cycle; odd rows see their write inputs move in the high phase
        for (int row = 0; row < 16; row++)
            cycle($sformatf("write row %0d and search it", row), 1'b1, 4'(row), words[row], words[row],
                  .disturb(row % 2 == 1));

        // full matches, rows 15 to 0; rows 7 and 12 hold the word of row 3
        for (int row = 15; row >= 0; row--)
            search($sformatf("search row %0d", row), words[row]);

        // single misses
        intent("single miss at bit 0 of row 9", !among_words(words[9] ^ 16'h0001));
        search("single miss at bit 0 of row 9", words[9] ^ 16'h0001);
        intent("single miss at bit 15 of row 10", !among_words(words[10] ^ 16'h8000));
        search("single miss at bit 15 of row 10", words[10] ^ 16'h8000);

        // all-miss keys, two bits or more from every word
        for (int row = 0; row < 16; row++) begin
            intent("all-miss key A5A5", distance(16'hA5A5, words[row]) >= 2);
            intent("all-miss key F0F0", distance(16'hF0F0, words[row]) >= 2);
        end
        search("all-miss key A5A5", 16'hA5A5);
        search("all-miss key F0F0", 16'hF0F0);

        // multiple matches, lowest address wins
        search("rows 3, 7 and 12 match", 16'h5A5A);
        intent("write and search row 3 in one cycle", !among_words(16'h4B1D));
        cycle("write and search row 3 in one cycle", 1'b1, 4'd3, 16'h4B1D, 16'h4B1D, .disturb(1'b1));
        search("rows 7 and 12 match", 16'h5A5A);

        // forced by a short low phase, then a normal search
        cycle("search forced by a 1 ns low phase", 1'b0, 4'd0, 16'h0000, words[5], .low(1.0), .forced(1'b1));
        search("search after the forced one", words[13]);

        // VREF below its range, then a normal search
        cycle("search with VREF at 0 V", 1'b0, 4'd0, 16'h0000, words[2], .vref(0.0), .forced(1'b1));
        search("search after VREF at 0 V", words[11]);

        // stopped clock, held low for five periods
        cycle("search before a 100 ns stop", 1'b0, 4'd0, 16'h0000, words[6], .low(100.0));
        intent("write and search row 8 after the stop", !among_words(16'h7E81));
        cycle("write and search row 8 after the stop", 1'b1, 4'd8, 16'h7E81, 16'h7E81);
        search("search row 15 after the stop", words[15]);

        // last rising edge registers the last search
        cycle_case = "last rising edge";
        WE = 1'b0;
        write_row = -1;
        rising_edge();

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
