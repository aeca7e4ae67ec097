`timescale 1ns / 1ps

module haicur_reset_tb;

    // enable bits that are closed in reset
    localparam int S1 = 0;
    localparam int O1 = 1;
    localparam int P2 = 5;
    localparam int S3 = 6;
    localparam int RD = 12;
    localparam int PK = 14;
    localparam logic [15:0] PARKED = 16'((1 << S1) | (1 << O1) | (1 << P2) | (1 << S3) | (1 << RD) | (1 << PK));

    localparam int POINTS = 200;
    localparam int PRINTED = 40;

    logic        clk, rst_n, run, fast, cmp;
    logic [15:0] en;
    logic        dout, dvalid, eoc;
    logic [7:0]  code;

    haicur_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .run    (run),
        .fast   (fast),
        .cmp    (cmp),
        .en     (en),
        .dout   (dout),
        .dvalid (dvalid),
        .code   (code),
        .eoc    (eoc)
    );

    integer seed = 5;
    int points = 0;
    int unknowns = 0;
    int checks = 0;
    int failures = 0;

    function automatic int undefined();
        logic [26:0] outputs;
        int count;
        outputs = {en, dout, dvalid, code, eoc};
        count = 0;
        for (int k = 0; k < 27; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED)
            $display("fail at %0.3f ns: %0s", $realtime, what);
        else if (failures == PRINTED + 1)
            $display("further failures are counted but not printed");
    endtask

    // every output defined, and in reset the enables parked with no dvalid or eoc
    task automatic inspect(input string when, input logic in_reset);
        int count;
        count = undefined();
        unknowns += count;
        checks++;
        if (count > 0 || (in_reset && (en !== PARKED || dvalid !== 1'b0 || eoc !== 1'b0)))
            fail($sformatf("%0s: en %b dout %b dvalid %b code %b eoc %b, %0d bits unknown",
                when, en, dout, dvalid, code, eoc, count));
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // reset lands on a rising edge, on a falling edge, or between edges
    task automatic align();
        case (draw(4))
            0: @(posedge clk);
            1: @(negedge clk);
            default: #(draw(30000) * 0.001);
        endcase
    endtask

    // clock and a comparator that decides at random, both defined from time zero
    initial begin : clock
        clk = 1'b0;
        forever #(fast === 1'b1 ? 15.625 : 25.0) clk = !clk;
    end

    always @(negedge clk)
        cmp = draw(2);

    initial begin : stimulus
        run = 1'b0;
        fast = 1'b0;
        cmp = 1'b0;

        // rst_n is written after #0, once every always_ff waits on its falling edge. An initial
        // value in its declaration would give no edge and leave the flops unknown
        #0 rst_n = 1'b0;
        points++;
        #0.001 inspect("reset at time zero", 1);
        #10 inspect("reset before the first clock edge", 1);
        #37 rst_n = 1'b1;
        run = 1'b1;

        repeat (POINTS) begin
            #(draw(3000) + 1);
            align();
            rst_n = 1'b0;
            points++;
            #0.001 inspect("at reset", 1);
            #(draw(120) + 1);
            align();
            inspect("at release", 1);
            rst_n = 1'b1;
            run = draw(4) != 0;
            fast = draw(3) == 0;
            #50 inspect("a period after release", 0);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_points = %0d", points);
        $finish;
    end

endmodule
