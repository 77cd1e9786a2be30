// Sequencer against its reference model

`timescale 1ns / 1ps

module seq_tb;

    localparam int CYCLES = 40000;
    localparam int SHOWN = 5;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic [3:0] DIN = '0;
    logic       DEN = 1'b0;
    logic       STB = 1'b0;
    wire  [7:0] ON;
    wire  [3:0] DOUT;
    wire        BUSY;

    seq dut (.CLK, .RST_N, .DIN, .DEN, .STB, .ON, .DOUT, .BUSY);

    always #50 CLK = ~CLK;

    // Model the sequencer from its description
    logic [3:0] word  [8];
    logic [3:0] level [8];
    bit         running;
    int         elapsed;

    logic [7:0] model_on;
    logic [3:0] model_dout;
    logic       model_busy;

    task automatic model_clear();
        for (int n = 0; n < 8; n++) begin
            word[n]  = '0;
            level[n] = '0;
        end
        running = 0;
        elapsed = 0;
    endtask

    // Latch ahead of the shift, because the strobe takes the words held before this edge.
    task automatic model_edge();
        if (running) begin
            elapsed++;
            if (elapsed == 16) running = 0;
        end else if (STB) begin
            for (int n = 0; n < 8; n++) level[n] = word[n];
            running = 1;
            elapsed = 0;
        end
        if (DEN) begin
            for (int n = 7; n > 0; n--) word[n] = word[n-1];
            word[0] = DIN;
        end
    endtask

    always @(negedge RST_N) model_clear();
    always @(posedge CLK) if (RST_N) model_edge();

    always_comb begin
        for (int n = 0; n < 8; n++) model_on[n] = running && elapsed <= level[n];
        model_dout = word[7];
        model_busy = running;
    end

    // Record pulses as channel (bits 63:56), start cycle (55:8) and length (7:0)
    longint dut_pulses[$];
    longint model_pulses[$];
    int     dut_start [8];
    int     model_start [8];
    bit     dut_high [8];
    bit     model_high [8];

    function automatic longint pulse(int channel, int start, int length);
        return (longint'(channel) << 56) | (longint'(start) << 8) | longint'(length);
    endfunction

    task automatic track(int cycle, logic [7:0] dut_on, logic [7:0] ref_on, bit flush);
        for (int n = 0; n < 8; n++) begin
            if (dut_high[n] && (dut_on[n] !== 1'b1 || flush)) begin
                dut_pulses.push_back(pulse(n, dut_start[n], cycle - dut_start[n]));
                dut_high[n] = 0;
            end
            if (!dut_high[n] && dut_on[n] === 1'b1 && !flush) begin
                dut_start[n] = cycle;
                dut_high[n] = 1;
            end
            if (model_high[n] && (!ref_on[n] || flush)) begin
                model_pulses.push_back(pulse(n, model_start[n], cycle - model_start[n]));
                model_high[n] = 0;
            end
            if (!model_high[n] && ref_on[n] && !flush) begin
                model_start[n] = cycle;
                model_high[n] = 1;
            end
        end
    endtask

    // Count failures and stimulus cases
    int failures = 0;
    int checked = 0;
    int strobes = 0;
    int strobes_busy = 0;
    int strobes_at_end = 0;
    int resets = 0;
    int resets_running = 0;
    int resets_short = 0;
    int shifts_running = 0;
    int seed = 7310;

    task automatic note_failure(string text);
        failures++;
        if (failures <= SHOWN) $display("failure: %s", text);
    endtask

    task automatic assert_reset(int delay);
        #(delay);
        resets++;
        if (running) resets_running++;
        RST_N = 1'b0;
    endtask

    initial begin
        int cycle;
        int reset_cycles;
        int strobe_odds;
        int dut_count;
        int model_count;

        // Reset once between clock edges
        model_clear();
        #20 RST_N = 1'b0;
        #60 RST_N = 1'b1;
        reset_cycles = 0;
        strobe_odds = 8;

        for (cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge CLK);

            // Compare outputs after the edge
            #10;
            if (ON !== model_on || DOUT !== model_dout || BUSY !== model_busy)
                note_failure($sformatf("cycle %0d: ON %b DOUT %h BUSY %b, model ON %b DOUT %h BUSY %b",
                                       cycle, ON, DOUT, BUSY, model_on, model_dout, model_busy));
            track(cycle, ON, model_on, 0);

            // Change the strobe rate every 2000 cycles
            if (cycle % 2000 == 0) begin
                strobe_odds = 2 + $unsigned($random(seed)) % 12;
                $display("cycle %0d: %0d pulses, %0d resets, %0d failures, strobe 1 in %0d",
                         cycle, model_pulses.size(), resets, failures, strobe_odds);
            end

            // Drive new inputs away from the edges
            #20;
            DIN = $random(seed);
            DEN = $random(seed);
            STB = $unsigned($random(seed)) % strobe_odds == 0;
            if (STB) begin
                strobes++;
                if (running && elapsed == 15) strobes_at_end++;
                else if (running) strobes_busy++;
            end
            if (DEN && running) shifts_running++;

            // Assert reset at random times, for whole cycles or within one
            if (reset_cycles > 0) begin
                reset_cycles--;
                if (reset_cycles == 0) #(5 + $unsigned($random(seed)) % 60) RST_N = 1'b1;
            end else if ($unsigned($random(seed)) % 150 == 0) begin
                reset_cycles = $unsigned($random(seed)) % 4;
                assert_reset(5 + $unsigned($random(seed)) % 30);
                if (reset_cycles == 0) begin
                    resets_short++;
                    #(1 + $unsigned($random(seed)) % 20) RST_N = 1'b1;
                end
            end
        end

        // Close open pulses and compare them channel by channel
        @(posedge CLK);
        #10 track(cycle, ON, model_on, 1);
        for (int n = 0; n < 8; n++) begin
            longint dut_list[$];
            longint model_list[$];
            dut_list.delete();
            model_list.delete();
            foreach (dut_pulses[k]) if (dut_pulses[k] >> 56 == n) dut_list.push_back(dut_pulses[k]);
            foreach (model_pulses[k]) if (model_pulses[k] >> 56 == n) model_list.push_back(model_pulses[k]);
            dut_count = dut_list.size();
            model_count = model_list.size();
            for (int k = 0; k < (dut_count > model_count ? dut_count : model_count); k++) begin
                checked++;
                if (k >= dut_count)
                    note_failure($sformatf("channel %0d pulse %0d: none, model starts at cycle %0d for %0d counts",
                                           n, k, (model_list[k] >> 8) & 48'hffffffffffff, model_list[k] & 8'hff));
                else if (k >= model_count)
                    note_failure($sformatf("channel %0d pulse %0d: starts at cycle %0d for %0d counts, model has none",
                                           n, k, (dut_list[k] >> 8) & 48'hffffffffffff, dut_list[k] & 8'hff));
                else if (dut_list[k] != model_list[k])
                    note_failure($sformatf("channel %0d pulse %0d: starts at cycle %0d for %0d counts, model at %0d for %0d",
                                           n, k, (dut_list[k] >> 8) & 48'hffffffffffff, dut_list[k] & 8'hff,
                                           (model_list[k] >> 8) & 48'hffffffffffff, model_list[k] & 8'hff));
            end
        end

        // Fail when a stimulus case never occurred
        $display("strobes %0d, while busy %0d, on the ending edge %0d", strobes, strobes_busy, strobes_at_end);
        $display("resets %0d, during an exposure %0d, shorter than a cycle %0d", resets, resets_running, resets_short);
        $display("shifts during an exposure %0d", shifts_running);
        if (strobes_busy == 0 || strobes_at_end == 0 || resets_running == 0 || resets_short == 0 || shifts_running == 0)
            note_failure("the stimulus missed a case");

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
