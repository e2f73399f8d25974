`timescale 1ns / 1ps

module tgc_sequencer_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic [9:0] dwell;
    logic [2:0] first;
    wire  [7:1] t;

    integer unknowns = 0;
    integer samples = 0;

    tgc_sequencer dut (.clk, .rst_n, .start, .dwell, .first, .t);

    task automatic sample(input string when);
        samples = samples + 1;
        for (int k = 1; k <= 7; k++) begin
            if (t[k] === 1'bx || t[k] === 1'bz) begin
                unknowns = unknowns + 1;
                $display("UNKNOWN t[%0d] = %b %s", k, t[k], when);
            end
        end
    endtask

    task automatic unknown_inputs;
        clk = 1'bx;
        start = 1'bx;
        dwell = 'x;
        first = 'x;
    endtask

    initial begin
        // RESET FROM POWER-UP
        unknown_inputs();
        #10 rst_n = 1'b0;
        #100 sample("after reset from power-up");

        // RESET IN THE MIDDLE OF A LINE
        clk = 1'b0;
        start = 1'b0;
        dwell = 10'd5;
        first = 3'd7;
        #20 rst_n = 1'b1;
        repeat (4) begin
            #12.5 clk = 1'b1;
            #12.5 clk = 1'b0;
        end
        start = 1'b1;
        repeat (8) begin
            #12.5 clk = 1'b1;
            #12.5 clk = 1'b0;
        end
        if (t === 7'b0) $display("ERROR: the line had not started before the reset");
        #5 rst_n = 1'b0;
        unknown_inputs();
        #100 sample("after reset in a line");

        if (samples != 2) $display("ERROR: %0d samples taken, 2 expected", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
