// Wrapper of the synthesised sequencer with one input and one output vector, for ngspice's d_cosim.
module tgc_sequencer_cosim (
    input  wire [15:0] inputs,   // {clk, rst_n, start, dwell[9:0], first[2:0]}
    output wire [6:0]  outputs   // t[7:1]
);

    // d_cosim maps the first node of each of its vectors to the most significant bit, so the
    // input nodes read clk rst_n start dwell9 ... dwell0 first2 first1 first0 and the outputs t7 ... t1.
    tgc_sequencer sequencer (
        .clk   (inputs[15]),
        .rst_n (inputs[14]),
        .start (inputs[13]),
        .dwell (inputs[12:3]),
        .first (inputs[2:0]),
        .t     (outputs)
    );

endmodule
