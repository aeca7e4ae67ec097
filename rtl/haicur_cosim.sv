`timescale 1ps / 1ps

// d_cosim maps the first node of each bracketed list to the most significant bit
module haicur_cosim (
    input  wire [4:0]  inputs,
    output wire [26:0] outputs
);

    logic [15:0] enables;

    haicur_seq sequencer (
        .clk    (inputs[4]),
        .rst_n  (inputs[3]),
        .run    (inputs[2]),
        .fast   (inputs[1]),
        .cmp    (inputs[0]),
        .en     (enables),
        .dout   (outputs[10]),
        .dvalid (outputs[9]),
        .code   (outputs[8:1]),
        .eoc    (outputs[0])
    );

    // the enables that are high in reset leave inverted, and the bench turns them back through
    // kit inverters, so the operating point, taken before the first event, sees the reset state
    assign outputs[26:11] = enables ^ {1'b0, sequencer.PARKED};

endmodule
