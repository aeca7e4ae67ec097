`timescale 1ns / 1ps

module haicur_analog (
    input  logic [15:0] en,
    input  logic [63:0] column,
    output logic        cmp,
    output logic [63:0] residue
);

    // enable bits, numbered as in the sequencer
    localparam int S1 = 0;
    localparam int O1 = 1;
    localparam int S2 = 3;
    localparam int O2 = 4;
    localparam int S3 = 6;
    localparam int OX = 7;
    localparam int OC = 8;
    localparam int RX = 10;
    localparam int RC = 11;
    localparam int IN = 13;
    localparam int STROBE = 15;

    function real setting(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // block parameters in A, S, s and V
    real copy_a_n, copy_b_n, copy_a_p, copy_b_p;
    real g_n, g_p, tau_n, tau_p;
    real offset, iref, cmp_v, column_r;
    real bus_n_v, bus_n_slope, bus_s_v, bus_s_slope;
    integer seed;

    // memory state: 1 and 2 are S/H1 and S/H2 (nmos), 3 is S/H3 (pmos)
    real copy_a [1:3];
    real copy_b [1:3];
    real g [1:3];
    real tau [1:3];
    real sigma [1:3];
    real held [1:3];
    real level [1:3];
    real gate [1:3];
    real target [1:3];

    // column current, taken as IN closes
    real iin;

    // Icarus spends about 5 us on each function call, so the block below is written out in full.
    // nmos memories sample on BUS at bus_n_v + bus_n_slope I and S/H3 at bus_s_v + bus_s_slope I,
    // and each held output moves by g times the voltage between its sampling and reading levels
    logic [15:0] previous;
    logic [3:1]  sampling, sampled, driving;
    realtime     last_change;

    always @(en) begin : analog
        real interval, reference, held_sum, bus_level, into_sh3, into_nmos, into_cmp;
        int m;

        sampling = {en[S3], en[S2], en[S1]};
        driving = {1'b0, en[O2] && !en[S2], en[O1] && !en[S1]};
        if (en[14:0] != previous[14:0]) begin

            // settling over the interval just ended
            interval = ($realtime - last_change) * 1e-9;
            last_change = $realtime;
            for (m = 1; m <= 3; m++)
                if (sampled[m])
                    gate[m] = tau[m] > 0.0 ? target[m] + (gate[m] - target[m]) * $exp(-interval / tau[m]) : target[m];

            // a memory whose switch opened stores with its copy error, one that closed starts from its held value
            for (m = 1; m <= 3; m++) begin
                if (sampled[m] && !sampling[m]) begin
                    held[m] = gate[m] * (1.0 + copy_b[m]) + copy_a[m];
                    if (sigma[m] != 0.0)
                        held[m] += sigma[m] * $dist_normal(seed, 0, 1000000) / 1.0e6;
                    level[m] = m == 3 ? bus_s_v + bus_s_slope * gate[m] : bus_n_v + bus_n_slope * gate[m];
                end
                if (!sampled[m] && sampling[m])
                    gate[m] = held[m];
            end

            // next column input
            if (en[IN] && !previous[IN])
                iin = $bitstoreal(column);

            // S/H3 takes what S/H1 and S/H2 drive onto BUS, or its own bias when OX is open
            held_sum = 0.0;
            for (m = 1; m <= 2; m++)
                if (driving[m])
                    held_sum += held[m];
            bus_level = bus_s_v + bus_s_slope * held_sum;
            into_sh3 = 0.0;
            for (m = 1; m <= 2; m++)
                if (driving[m])
                    into_sh3 += held[m] + g[m] * (bus_level - level[m]);
            target[3] = en[OX] ? into_sh3 : 0.0;

            // S/H1 or S/H2 takes the column, or S/H3 less Iref where RX is closed, or its own bias
            reference = en[RX] ? iref : 0.0;
            if (en[IN]) begin
                into_nmos = iin;
                if (column_r > 0.0)
                    into_nmos -= (bus_n_v + bus_n_slope * iin) / column_r;
            end else if (en[OX] && !en[S3]) begin
                bus_level = bus_n_v + bus_n_slope * (held[3] - reference);
                into_nmos = held[3] + g[3] * (level[3] - bus_level) - reference;
            end else
                into_nmos = 0.0;
            target[1] = into_nmos;
            target[2] = into_nmos;
        end

        // comparator: 2 Ij + offset >= Iref, and the residue 2 Ij - bj Iref
        if (en[STROBE] && !previous[STROBE] && en[OC]) begin
            into_cmp = held[3] + g[3] * (level[3] - cmp_v);
            reference = en[RC] ? iref : 0.0;
            cmp = into_cmp + offset >= reference;
            residue = $realtobits(into_cmp - (cmp ? reference : 0.0));
        end

        previous = en;
        sampled = sampling;
    end

    // settings
    initial begin : setup
        integer m;

        copy_a_n = setting("copy_a_n", 0.0);
        copy_b_n = setting("copy_b_n", 0.0);
        copy_a_p = setting("copy_a_p", 0.0);
        copy_b_p = setting("copy_b_p", 0.0);
        g_n = setting("g_n", 0.0);
        g_p = setting("g_p", 0.0);
        tau_n = setting("tau_n", 0.0);
        tau_p = setting("tau_p", 0.0);
        offset = setting("offset", 0.0);
        iref = setting("iref", 10e-6);
        cmp_v = setting("cmp_v", 0.7);
        column_r = setting("column_r", 0.0);
        bus_n_v = setting("bus_n_v", 0.72);
        bus_n_slope = setting("bus_n_slope", 0.0);
        bus_s_v = setting("bus_s_v", 1.2);
        bus_s_slope = setting("bus_s_slope", 0.0);
        sigma[1] = setting("sigma_1", 0.0);
        sigma[2] = setting("sigma_2", 0.0);
        sigma[3] = setting("sigma_3", 0.0);
        seed = $rtoi(setting("seed", 1.0));

        for (m = 1; m <= 3; m++) begin
            copy_a[m] = m == 3 ? copy_a_p : copy_a_n;
            copy_b[m] = m == 3 ? copy_b_p : copy_b_n;
            g[m] = m == 3 ? g_p : g_n;
            tau[m] = m == 3 ? tau_p : tau_n;
            held[m] = 0.0;
            gate[m] = 0.0;
            target[m] = 0.0;
            level[m] = m == 3 ? bus_s_v : bus_n_v;
        end

        iin = 0.0;
        residue = $realtobits(0.0);
        previous = '0;
        sampled = '0;
        last_change = 0;
        cmp = 1'b0;
    end

endmodule

module haicur_model;

    localparam int IN = 13;
    localparam int MAX_INPUTS = 65536;

    real period;

    // converter
    logic        clk, rst_n, run, fast, cmp;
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

    haicur_analog analog (
        .en      (en),
        .column  (column),
        .cmp     (cmp),
        .residue (residue)
    );

    // inputs, one conversion each
    real    inputs [0:MAX_INPUTS-1];
    integer count, started, done;

    // the next input goes on the column through a nonblocking assignment, so the analog block,
    // woken by the same IN edge, has already taken this one. The last input stays after the list ends
    always @(posedge en[IN]) begin
        started++;
        if (started < count)
            column <= $realtobits(inputs[started]);
    end

    // one line a conversion, read half a period after eoc rises
    always @(negedge clk)
        if (eoc) begin
            $display("conversion %0d %.9e %0d %.9e", done, inputs[done], code, $bitstoreal(residue));
            done++;
            if (done >= count)
                $finish;
        end

    // inputs and stimulus
    initial begin : setup
        string path;
        integer handle;
        real value, flag;

        if (!$value$plusargs("fast=%f", flag))
            flag = 0.0;
        fast = flag != 0.0;
        period = fast ? 31.25 : 50.0;

        if (!$value$plusargs("inputs=%s", path)) begin
            $display("error: no +inputs=FILE given");
            $finish;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("error: cannot read %0s", path);
            $finish;
        end
        count = 0;
        while (count < MAX_INPUTS && $fscanf(handle, "%f\n", value) == 1) begin
            inputs[count] = value;
            count++;
        end
        $fclose(handle);
        if (count == 0) begin
            $display("error: no inputs in %0s", path);
            $finish;
        end

        started = 0;
        done = 0;
        column = $realtobits(inputs[0]);

        // reset, two idle periods, then continuous conversion, as in the adc bench
        run = 1'b0;
        clk = 1'b0;
        rst_n = 1'b0;
        fork
            begin
                #(0.2 * period) rst_n = 1'b1;
                #(2.1 * period) run = 1'b1;
            end
            begin
                #(period);
                forever begin
                    clk = 1'b1;
                    #(period / 2);
                    clk = 1'b0;
                    #(period / 2);
                end
            end
        join
    end

endmodule
