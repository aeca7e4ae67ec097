`timescale 1ns / 1ps

module haicur_seq_tb;

    // enable bits
    localparam int S1 = 0;
    localparam int O1 = 1;
    localparam int P1 = 2;
    localparam int S2 = 3;
    localparam int O2 = 4;
    localparam int P2 = 5;
    localparam int S3 = 6;
    localparam int OX = 7;
    localparam int OC = 8;
    localparam int P3 = 9;
    localparam int RX = 10;
    localparam int RC = 11;
    localparam int RD = 12;
    localparam int IN = 13;
    localparam int PK = 14;
    localparam int STROBE = 15;

    localparam real IREF = 10e-6;
    localparam int CODES = 64;
    localparam int PRINTED = 40;
    localparam real SETTLE = 5.0;

    typedef enum {IDLE, INPUT1, INPUT2, SUM, COMPARE, SUB1, SUB2} phase_t;

    logic        clk, rst_n, run, fast;
    logic        cmp;
    logic [15:0] en;
    logic        dout, dvalid, eoc;
    logic [7:0]  code;
    logic [63:0] column, residue;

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

    // ideal memories, comparator and reference, so every code is floor(256 Iin / Iref)
    haicur_analog analog (
        .en      (en),
        .column  (column),
        .cmp     (cmp),
        .residue (residue)
    );

    // check bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= PRINTED)
                $display("fail at %0.3f ns: %0s", $realtime, what);
            else if (failures == PRINTED + 1)
                $display("further failures are counted but not printed");
        end
    endtask

    // phase table: S/H1, S/H2, S/H3, Iref, column
    function automatic logic [14:0] closed(input phase_t phase, input logic decision);
        logic [14:0] on;
        on = '0;
        case (phase)
            INPUT1: begin
                on[S1] = 1; on[O1] = 1;
                on[P2] = 1;
                on[S3] = 1;
                on[RD] = 1;
                on[IN] = 1;
            end
            INPUT2: begin
                on[P1] = 1;
                on[S2] = 1; on[O2] = 1;
                on[S3] = 1;
                on[RD] = 1;
                on[IN] = 1;
            end
            SUM: begin
                on[O1] = 1;
                on[O2] = 1;
                on[S3] = 1; on[OX] = 1;
                on[RD] = 1;
                on[PK] = 1;
            end
            COMPARE: begin
                on[P1] = 1;
                on[P2] = 1;
                on[OC] = 1;
                on[RC] = 1;
                on[PK] = 1;
            end
            SUB1: begin
                on[S1] = 1; on[O1] = 1;
                on[P2] = 1;
                on[OX] = 1;
                on[RX] = decision; on[RD] = !decision;
                on[PK] = 1;
            end
            SUB2: begin
                on[P1] = 1;
                on[S2] = 1; on[O2] = 1;
                on[OX] = 1;
                on[RX] = decision; on[RD] = !decision;
                on[PK] = 1;
            end
            default: begin
                on[S1] = 1; on[O1] = 1;
                on[P2] = 1;
                on[S3] = 1;
                on[RD] = 1;
                on[PK] = 1;
            end
        endcase
        return on;
    endfunction

    // input codes: the ends, alternating bits and the mid-scale pair, then seeded ones
    logic [7:0] codes [0:CODES-1];
    integer seed = 11;

    function automatic logic [63:0] centre(input logic [7:0] value);
        return $realtobits((value + 0.5) * IREF / 256.0);
    endfunction

    // reference sequence, stepped on each rising edge
    phase_t     phase = IDLE;
    int         cycle = 0;
    int         dwell = 0;
    logic       fast_frame = 1'b0;
    logic [7:0] expected = '0;
    int         frames = 0;
    int         completed = 0;
    logic       bit_due = 1'b0, bit_value = 1'b0, eoc_due = 1'b0;
    logic [7:0] code_due = '0;
    logic [7:0] serial = '0;
    int         shifted = 0;

    function automatic logic decision_of(input int j);
        return j >= 1 && j <= 8 ? expected[8 - j] : 1'b0;
    endfunction

    task automatic start_frame();
        fast_frame = fast;
        phase = INPUT1;
        dwell = fast ? 1 : 5;
        cycle = 0;
        expected = codes[frames % CODES];
        frames++;
    endtask

    always @(posedge clk) begin : reference
        bit_due = 1'b0;
        eoc_due = 1'b0;
        if (rst_n === 1'b1) begin
            if (phase == COMPARE) begin
                bit_due = 1'b1;
                bit_value = decision_of(cycle);
                if (cycle == 8) begin
                    eoc_due = 1'b1;
                    code_due = expected;
                    completed++;
                end
            end
            case (phase)
                IDLE:
                    if (run)
                        start_frame();
                INPUT1: begin
                    dwell--;
                    if (dwell == 0) begin
                        phase = INPUT2;
                        dwell = fast_frame ? 1 : 5;
                    end
                end
                INPUT2: begin
                    dwell--;
                    if (dwell == 0) begin
                        phase = SUM;
                        cycle = 1;
                        column = centre(codes[frames % CODES]);
                    end
                end
                SUM:
                    phase = COMPARE;
                COMPARE:
                    if (cycle < 8)
                        phase = SUB1;
                    else if (run)
                        start_frame();
                    else
                        phase = IDLE;
                SUB1:
                    phase = SUB2;
                SUB2: begin
                    phase = SUM;
                    cycle++;
                end
            endcase
        end
    end

    // every output parks at once in reset, before any clock edge
    always @(negedge rst_n) begin
        phase = IDLE;
        bit_due = 1'b0;
        eoc_due = 1'b0;
        shifted = 0;
        column = centre(codes[frames % CODES]);
        #0.001;
        check(en === {1'b0, closed(IDLE, 1'b0)}, $sformatf("enables %b in reset, not parked", en));
        check(dvalid === 1'b0 && eoc === 1'b0, $sformatf("dvalid %b and eoc %b in reset", dvalid, eoc));
    end

    // every output, settled after each rising edge
    always @(posedge clk) begin : early
        #(SETTLE);
        check(en[14:0] === closed(phase, decision_of(cycle)),
            $sformatf("enables %b in %s of cycle %0d, expected %b", en[14:0], phase.name(), cycle, closed(phase, decision_of(cycle))));
        check(en[STROBE] === 1'b0, $sformatf("strobe %b in the first half of %s", en[STROBE], phase.name()));
        check(dvalid === bit_due, $sformatf("dvalid %b, expected %b", dvalid, bit_due));
        if (bit_due) begin
            check(dout === bit_value, $sformatf("dout %b, expected %b", dout, bit_value));
            serial = {serial[6:0], dout};
            shifted++;
        end
        check(eoc === eoc_due, $sformatf("eoc %b, expected %b", eoc, eoc_due));
        if (eoc_due) begin
            check(code === code_due, $sformatf("code %0d, expected %0d", code, code_due));
            check(shifted == 8 && serial === code_due, $sformatf("%0d bits on dout read %0d, expected 8 reading %0d", shifted, serial, code_due));
            shifted = 0;
        end
    end

    // strobe and comparator, settled after each falling edge
    always @(negedge clk) begin : late
        #(SETTLE);
        check(en[14:0] === closed(phase, decision_of(cycle)),
            $sformatf("enables %b in the second half of %s, expected %b", en[14:0], phase.name(), closed(phase, decision_of(cycle))));
        check(en[STROBE] === (phase == COMPARE), $sformatf("strobe %b in the second half of %s", en[STROBE], phase.name()));
        if (phase == COMPARE)
            check(cmp === decision_of(cycle), $sformatf("comparator %b in cycle %0d, expected %b", cmp, cycle, decision_of(cycle)));
    end

    // enables move only on a rising clock edge or at reset, and the strobe rises mid-phase in Cj and falls at its end
    realtime rise = -1.0, fall = -1.0;
    logic [15:0] last_en = 'x;

    always @(posedge clk) rise = $realtime;
    always @(negedge clk) fall = $realtime;

    always @(en) begin : edges
        if (en[14:0] !== last_en[14:0])
            check(rst_n === 1'b0 || $realtime == rise, $sformatf("enables moved to %b away from a rising edge", en[14:0]));
        if (en[STROBE] === 1'b1 && last_en[STROBE] !== 1'b1)
            check(rst_n === 1'b1 && $realtime == fall && phase == COMPARE, $sformatf("strobe rose away from the middle of a compare phase (%s)", phase.name()));
        if (en[STROBE] !== 1'b1 && last_en[STROBE] === 1'b1)
            check(rst_n === 1'b0 || ($realtime == rise && phase != COMPARE), "strobe fell away from the end of a compare phase");
        last_en = en;
    end

    // clock at the rate of the frame in progress, or of the fast input while idle
    real half;

    initial begin : clock
        clk = 1'b0;
        forever begin
            half = (phase == IDLE ? fast : fast_frame) === 1'b1 ? 15.625 : 25.0;
            #(half) clk = !clk;
        end
    end

    task automatic wait_frames(input int count);
        int target;
        target = completed + count;
        wait (completed >= target);
    endtask

    task automatic wait_phase(input phase_t wanted, input int wanted_cycle);
        wait (phase == wanted && cycle == wanted_cycle);
        @(negedge clk);
    endtask

    task automatic reset_pulse(input real hold);
        #7 rst_n = 1'b0;
        #(hold) rst_n = 1'b1;
    endtask

    initial begin : stimulus
        int k;

        codes[0] = 8'd0;
        codes[1] = 8'd255;
        codes[2] = 8'h55;
        codes[3] = 8'haa;
        codes[4] = 8'd127;
        codes[5] = 8'd128;
        codes[6] = 8'd1;
        codes[7] = 8'd254;
        for (k = 8; k < CODES; k++)
            codes[k] = $random(seed);
        column = centre(codes[0]);

        run = 1'b0;
        fast = 1'b0;
        rst_n = 1'b0;
        #57 rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // back-to-back normal frames
        run = 1'b1;
        wait_frames(10);

        // fast set in a normal I1, and cleared in a fast frame's third cycle, takes effect at the next frame
        wait_phase(INPUT1, 0);
        @(negedge clk);
        fast = 1'b1;
        wait_frames(11);
        wait_phase(SUM, 3);
        fast = 1'b0;
        wait_frames(3);

        // run falls mid-conversion, and the frame completes before idle
        wait_phase(SUB1, 4);
        run = 1'b0;
        wait (phase == IDLE);
        repeat (6) @(negedge clk);

        // a one-period run pulse gives one conversion
        run = 1'b1;
        @(negedge clk);
        run = 1'b0;
        wait (phase == IDLE);
        repeat (3) @(negedge clk);

        // reset mid-conversion, then a fresh start with run held
        run = 1'b1;
        wait_phase(SUM, 5);
        reset_pulse(80.0);
        wait_frames(3);

        // the same in fast frames, in I2 and in the last compare phase
        wait_phase(SUB2, 2);
        fast = 1'b1;
        wait_frames(3);
        wait_phase(INPUT2, 0);
        reset_pulse(50.0);
        wait_frames(2);
        wait_phase(COMPARE, 8);
        reset_pulse(20.0);
        wait_frames(2);

        // run falls in a fast frame
        wait_phase(SUB2, 6);
        run = 1'b0;
        wait (phase == IDLE);
        repeat (4) @(negedge clk);

        $display("frames = %0d", frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
