// CleanDot exposure sequencer

module seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [3:0] DIN,
    input  logic       DEN,
    input  logic       STB,
    output logic [7:0] ON,
    output logic [3:0] DOUT,
    output logic       BUSY
);

    logic [3:0] stage [8];
    logic [3:0] code  [8];
    logic [3:0] count;

    assign DOUT = stage[7];

    // Shift words in at stage 0
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            for (int n = 0; n < 8; n++) stage[n] <= '0;
        end else if (DEN) begin
            stage[0] <= DIN;
            for (int n = 1; n < 8; n++) stage[n] <= stage[n-1];
        end
    end

    // Latch codes and run the count
    // STB is ignored while BUSY is high, including the edge that ends the
    // exposure, so a level-16 pulse never merges with the next line's pulse.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            for (int n = 0; n < 8; n++) code[n] <= '0;
            count <= '0;
            BUSY  <= 1'b0;
        end else if (!BUSY) begin
            if (STB) begin
                for (int n = 0; n < 8; n++) code[n] <= stage[n];
                count <= '0;
                BUSY  <= 1'b1;
            end
        end else begin
            count <= count + 4'd1;
            if (count == 4'd15) BUSY <= 1'b0;
        end
    end

    // Drive each ON from its own flop
    // ON[n] is set on the start edge and cleared on the edge after the count
    // reaches its code, so it stays high for code + 1 clock periods.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ON <= '0;
        end else begin
            for (int n = 0; n < 8; n++) begin
                if (!BUSY)
                    ON[n] <= STB;
                else if (count == code[n])
                    ON[n] <= 1'b0;
            end
        end
    end

endmodule
