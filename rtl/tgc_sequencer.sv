// Time-gain sequencer that steps the thermometer t[7:1] down from first to 0 after each start.
module tgc_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] dwell,
    input  logic [2:0] first,
    output logic [7:1] t
);

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // START SYNCHRONISER AND EDGE
    logic [2:0] start_pipe;   // two synchroniser stages, then the previous value
    logic       start_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_pipe <= 3'b000;
        else          start_pipe <= {start_pipe[1:0], start};
    end

    assign start_rise = start_pipe[1] & ~start_pipe[2];

    // DWELL COUNT
    logic [9:0] dwell_last;   // last count of a step, dwell = 0 reads as 1
    logic [9:0] count;
    logic [7:1] first_steps;

    assign dwell_last = (dwell == 10'd0) ? 10'd0 : dwell - 10'd1;

    always_comb begin
        for (int k = 1; k <= 7; k++) first_steps[k] = (first >= k);
    end

    // STEP THERMOMETER
    // The thermometer itself is the step register, so t is registered and a step is a shift.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            t     <= '0;
            count <= '0;
        end else if (start_rise) begin
            t     <= first_steps;
            count <= dwell_last;
        end else if (t[1]) begin
            if (count == 10'd0) begin
                t     <= {1'b0, t[7:2]};
                count <= dwell_last;
            end else begin
                count <= count - 10'd1;
            end
        end
    end

endmodule
