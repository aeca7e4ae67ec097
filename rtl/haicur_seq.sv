`timescale 1ns / 1ps

module haicur_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        fast,
    input  logic        cmp,
    output logic [15:0] en,
    output logic        dout,
    output logic        dvalid,
    output logic [7:0]  code,
    output logic        eoc
);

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

    // phases
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] INPUT1 = 3'd1;
    localparam logic [2:0] INPUT2 = 3'd2;
    localparam logic [2:0] SUM    = 3'd3;
    localparam logic [2:0] COMP   = 3'd4;
    localparam logic [2:0] SUB1   = 3'd5;
    localparam logic [2:0] SUB2   = 3'd6;

    localparam logic [2:0] INPUT_PERIODS = 3'd5;

    // S/H1 stays diode-connected on BUS while idle, so BUS never floats and the first I1 starts
    // from the sampling level. S/H3 samples its own bias with every output switch open, so its
    // hold node enters S1 from that level and not from the operating point's
    localparam logic [14:0] PARKED = 15'((1 << S1) | (1 << O1) | (1 << P2) | (1 << S3) | (1 << RD) | (1 << PK));

    logic [2:0]  phase, phase_next;
    logic [2:0]  dwell, dwell_next;
    logic [2:0]  bit_index;
    logic        fast_frame;
    logic        decision;
    logic [6:0]  result;
    logic [14:0] steer, steer_next;
    logic        compare;
    logic        strobe_half;

    // phase sequence
    always_comb begin
        phase_next = phase;
        dwell_next = dwell;
        case (phase)
            IDLE: begin
                dwell_next = fast ? 3'd1 : INPUT_PERIODS;
                if (run)
                    phase_next = INPUT1;
            end
            INPUT1: begin
                dwell_next = dwell - 3'd1;
                if (dwell == 3'd1) begin
                    phase_next = INPUT2;
                    dwell_next = fast_frame ? 3'd1 : INPUT_PERIODS;
                end
            end
            INPUT2: begin
                dwell_next = dwell - 3'd1;
                if (dwell == 3'd1)
                    phase_next = SUM;
            end
            SUM:
                phase_next = COMP;
            COMP: begin
                dwell_next = fast ? 3'd1 : INPUT_PERIODS;
                if (bit_index != 3'd7)
                    phase_next = SUB1;
                else if (run)
                    phase_next = INPUT1;
                else
                    phase_next = IDLE;
            end
            SUB1:
                phase_next = SUB2;
            SUB2:
                phase_next = SUM;
            default:
                phase_next = IDLE;
        endcase
    end

    // enables of the next phase
    always_comb begin
        steer_next = '0;
        case (phase_next)
            INPUT1: begin
                steer_next[S1] = 1'b1;
                steer_next[O1] = 1'b1;
                steer_next[P2] = 1'b1;
                steer_next[S3] = 1'b1;
                steer_next[RD] = 1'b1;
                steer_next[IN] = 1'b1;
            end
            INPUT2: begin
                steer_next[P1] = 1'b1;
                steer_next[S2] = 1'b1;
                steer_next[O2] = 1'b1;
                steer_next[S3] = 1'b1;
                steer_next[RD] = 1'b1;
                steer_next[IN] = 1'b1;
            end
            SUM: begin
                steer_next[O1] = 1'b1;
                steer_next[O2] = 1'b1;
                steer_next[S3] = 1'b1;
                steer_next[OX] = 1'b1;
                steer_next[RD] = 1'b1;
                steer_next[PK] = 1'b1;
            end
            COMP: begin
                steer_next[P1] = 1'b1;
                steer_next[P2] = 1'b1;
                steer_next[OC] = 1'b1;
                steer_next[RC] = 1'b1;
                steer_next[PK] = 1'b1;
            end
            SUB1: begin
                steer_next[S1] = 1'b1;
                steer_next[O1] = 1'b1;
                steer_next[P2] = 1'b1;
                steer_next[OX] = 1'b1;
                steer_next[PK] = 1'b1;
                steer_next[RX] = cmp;
                steer_next[RD] = ~cmp;
            end
            SUB2: begin
                steer_next[P1] = 1'b1;
                steer_next[S2] = 1'b1;
                steer_next[O2] = 1'b1;
                steer_next[OX] = 1'b1;
                steer_next[PK] = 1'b1;
                steer_next[RX] = decision;
                steer_next[RD] = ~decision;
            end
            default:
                steer_next = PARKED;
        endcase
    end

    // phase registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            dwell      <= '0;
            fast_frame <= 1'b0;
            bit_index  <= '0;
            steer      <= PARKED;
            compare    <= 1'b0;
        end else begin
            phase   <= phase_next;
            dwell   <= dwell_next;
            steer   <= steer_next;
            compare <= (phase_next == COMP);
            if (phase == IDLE || (phase == COMP && bit_index == 3'd7))
                fast_frame <= fast;
            if (phase_next == INPUT1)
                bit_index <= '0;
            else if (phase == COMP)
                bit_index <= bit_index + 3'd1;
        end
    end

    // mid-phase strobe
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_half <= 1'b0;
        else
            strobe_half <= compare;
    end

    // decisions and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision <= 1'b0;
            result   <= '0;
            dout     <= 1'b0;
            dvalid   <= 1'b0;
            code     <= '0;
            eoc      <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            eoc    <= 1'b0;
            if (phase == COMP) begin
                decision <= cmp;
                result   <= {result[5:0], cmp};
                dout     <= cmp;
                dvalid   <= 1'b1;
                if (bit_index == 3'd7) begin
                    code <= {result, cmp};
                    eoc  <= 1'b1;
                end
            end
        end
    end

    // strobe rises on the falling edge in Cj and falls with the phase flop at its end
    assign en = {compare & strobe_half, steer};

endmodule
