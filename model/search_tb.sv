// Plays a bench's pins on the model (+stim=FILE, as benches/gen_benches.py writes them) and logs every
// search-line, flag and status edge to +events=FILE, one line per change: time in ns, then SL, MATCH and DONE.

`timescale 1ns / 1ps

module search_tb;

    logic        CLK = 1'b0;
    logic [15:0] KEY;
    logic [15:0] WL = 16'h0000;
    logic [15:0] BLD = 16'h0000;
    real         VREF = 0.2;
    real         IBIAS = 10e-6;
    logic [15:0] MATCH;
    logic        DONE;

    cam_macro dut (
        .CLK(CLK), .KEY(KEY), .WL(WL), .BLD(BLD), .VREF(VREF), .IBIAS(IBIAS),
        .MATCH(MATCH), .DONE(DONE)
    );

    string stim_path;
    string events_path;
    int    stim;
    int    events = 0;
    string line;
    string kind;
    int    row;
    int    value;
    real   when;

    task automatic wait_until(input real time_ns);
        if (time_ns < $realtime) begin
            $display("search_tb: event at %0.3f ns comes after %0.3f ns in %s", time_ns, $realtime, stim_path);
            $finish;
        end
        #(time_ns - $realtime);
    endtask

    // edges, and the state at the start
    always @(dut.sl or MATCH or DONE)
        if (events != 0)
            $fdisplay(events, "%0.4f %b %b %b", $realtime, dut.sl, MATCH, DONE);

    initial begin
        if (!$value$plusargs("stim=%s", stim_path) || !$value$plusargs("events=%s", events_path)) begin
            $display("search_tb: give +stim=FILE and +events=FILE");
            $finish;
        end
        stim = $fopen(stim_path, "r");
        if (stim == 0) begin
            $display("search_tb: cannot read %s", stim_path);
            $finish;
        end
        events = $fopen(events_path, "w");

        while ($fgets(line, stim)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            void'($sscanf(line, "%s", kind));

            // preloaded words, and the flags of a macro stopped after a search
            if (kind == "word" && $sscanf(line, "word %d 0x%h", row, value) == 2)
                dut.word[row] = value;
            else if (kind == "flags" && $sscanf(line, "flags 0x%h", value) == 1) begin
                dut.MATCH = value;
                dut.DONE = 1'b1;
                #0 $fdisplay(events, "%0.4f %b %b %b", $realtime, dut.sl, MATCH, DONE);
            end

            // pins
            else if (kind == "clock" && $sscanf(line, "clock %f %d", when, value) == 2) begin
                wait_until(when);
                CLK = value;
            end else if (kind == "key" && $sscanf(line, "key %f 0x%h", when, value) == 2) begin
                wait_until(when);
                KEY = value;
            end else if (kind == "end" && $sscanf(line, "end %f", when) == 1) begin
                wait_until(when);
                $fdisplay(events, "end %0.4f", $realtime);
                $fclose(events);
                $finish;
            end else begin
                $display("search_tb: unreadable line in %s: %s", stim_path, line);
                $finish;
            end
        end
        $display("search_tb: %s has no end line", stim_path);
        $finish;
    end

endmodule
