// Sequencer outputs after reset from power-up

`timescale 1ns / 1ps

module seq_reset_tb;

    logic       CLK;
    logic       RST_N;
    logic [3:0] DIN;
    logic       DEN;
    logic       STB;
    wire  [7:0] ON;
    wire  [3:0] DOUT;
    wire        BUSY;

    seq dut (.CLK, .RST_N, .DIN, .DEN, .STB, .ON, .DOUT, .BUSY);

    function automatic int unknown_bits();
        logic [12:0] outputs;
        int count;
        outputs = {ON, DOUT, BUSY};
        count = 0;
        foreach (outputs[k]) if ($isunknown(outputs[k])) count++;
        return count;
    endfunction

    task automatic clock(int edges);
        repeat (edges) begin
            #50 CLK = 1'b1;
            #50 CLK = 1'b0;
        end
    endtask

    initial begin
        int at_power_up;
        int after_reset;

        // Power up with every input known and no edge on RST_N
        CLK = 1'b0;
        RST_N = 1'b1;
        DIN = 4'h0;
        DEN = 1'b0;
        STB = 1'b0;
        #100;
        at_power_up = unknown_bits();
        $display("power-up: %0d of 13 output bits unknown", at_power_up);

        // Assert reset between clock edges, with no clock
        #30 RST_N = 1'b0;
        #10 after_reset = unknown_bits();
        $display("reset asserted: %0d unknown", after_reset);

        // Clock under reset with strobe and shift asserted
        DEN = 1'b1;
        STB = 1'b1;
        DIN = 4'hf;
        clock(2);
        after_reset += unknown_bits();
        $display("two clocks under reset: %0d unknown in all", after_reset);

        // Release and idle for two clocks
        DEN = 1'b0;
        STB = 1'b0;
        #20 RST_N = 1'b1;
        clock(2);
        after_reset += unknown_bits();
        $display("released and idle: %0d unknown in all, ON %b DOUT %b BUSY %b", after_reset, ON, DOUT, BUSY);

        $display("unknown_before_reset = %0d", at_power_up);
        $display("unknown_after_reset = %0d", after_reset);
        $finish;
    end

endmodule
