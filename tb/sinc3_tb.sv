`timescale 1ns / 1ps

module sinc3_tb;

    localparam int RATIO = 125;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int RUN_LIMIT = 64;
    localparam int WORDS = 40;
    localparam int EDGES = WORDS * RATIO + 3;

    logic        CLK = 1'b0;
    logic        RSTN;
    logic        BS;
    logic [9:0]  GAIN;
    logic [21:0] DATA;
    logic        VALID;
    logic        OVL;

    sinc3 #(.RUN_LIMIT(RUN_LIMIT)) dut (.*);

    always #500 CLK = ~CLK;

    typedef enum {ONES, ZEROS, ALTERNATE, RANDOM, RUNS} kind_t;

    int weight [0:TAPS-1];
    int sample [0:EDGES];
    int run_lengths [$] = '{1, 64, 2, 65, 3, 66, 1, 63, 5, 200, 1, 130, 7, 64, 4, 65, 1};
    int unsigned state;
    int words, failures, data_errors, valid_errors, ovl_errors, ovl_cycles;
    int run_left, run_index, run;
    bit run_value;

    // sinc3 weights from three boxcars of 125
    initial begin
        int pair [0:2*RATIO-2];
        int total;
        foreach (pair[j]) pair[j] = 0;
        foreach (weight[j]) weight[j] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                pair[a + b]++;
        for (int j = 0; j < 2 * RATIO - 1; j++)
            for (int c = 0; c < RATIO; c++)
                weight[j + c] += pair[j];
        total = 0;
        foreach (weight[j]) total += weight[j];
        if (total != RATIO * RATIO * RATIO) begin
            $display("model gain %0d, not %0d", total, RATIO * RATIO * RATIO);
            failures++;
        end
    end

    function automatic int unsigned next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic bit next_bit(kind_t kind, int per_mille, int e);
        case (kind)
            ONES: return 1'b1;
            ZEROS: return 1'b0;
            ALTERNATE: return e[0];
            RANDOM: return (next_random() % 1000) < per_mille;
            RUNS: begin
                if (run_left == 0) begin
                    run_value = !run_value;
                    if (run_index < run_lengths.size()) run_left = run_lengths[run_index++];
                    else run_left = 1 + next_random() % 120;
                end
                run_left--;
                return run_value;
            end
        endcase
    endfunction

    function automatic longint model_word(int k);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (RATIO * k - j >= 1) sum += longint'(weight[j]) * sample[RATIO * k - j];
        return sum;
    endfunction

    // the gain stage's rounding (ties away from zero) and saturation
    function automatic longint gained(longint word, int code);
        longint product = word * (1024 + code);
        longint magnitude = ((product < 0 ? -product : product) + 512) / 1024;
        longint value = product < 0 ? -magnitude : magnitude;
        if (value > 2097151) return 2097151;
        if (value < -2097152) return -2097152;
        return value;
    endfunction

    // one stream from reset at one gain code, checked at every falling edge
    task automatic stream(kind_t kind, int per_mille, int unsigned seed, int code = 0);
        bit expect_valid, expect_ovl, value;
        longint expected;
        int errors_before = data_errors + valid_errors + ovl_errors;

        state = seed;
        run_left = 0;
        run_index = 0;
        run_value = 1'b1;
        GAIN = 10'(code);

        @(negedge CLK) RSTN = 1'b0;
        repeat (3) @(negedge CLK) BS = next_random() % 2;
        RSTN = 1'b1;

        for (int e = 1; e <= EDGES; e++) begin
            value = next_bit(kind, per_mille, e);
            BS = value;
            sample[e] = value ? 1 : -1;
            @(negedge CLK);

            if (e > 1 && sample[e] == sample[e - 1]) run++;
            else run = 1;
            expect_ovl = run > RUN_LIMIT;
            ovl_cycles += expect_ovl;
            if (OVL !== expect_ovl) ovl_errors++;

            expect_valid = e > 3 && (e - 3) % RATIO == 0;
            if (VALID !== expect_valid) valid_errors++;
            if (expect_valid) begin
                expected = gained(model_word((e - 3) / RATIO), code);
                words++;
                if ($signed(DATA) !== expected) data_errors++;
            end
        end

        $display("%s %0d per mille, gain code %0d: %0d errors", kind.name(), per_mille, code,
                 data_errors + valid_errors + ovl_errors - errors_before);
    endtask

    initial begin
        RSTN = 1'b1;
        BS = 1'b0;
        GAIN = '0;
        #1;

        stream(ONES, 1000, 32'h1);
        stream(ZEROS, 0, 32'h2);
        stream(ALTERNATE, 500, 32'h3);
        stream(RANDOM, 250, 32'h2545f491);
        stream(RANDOM, 500, 32'h9e3779b9);
        stream(RANDOM, 900, 32'h7f4a7c15);
        stream(RUNS, 500, 32'h51ed270b);

        // the stage in place: both saturation limits, the lowest code and a random one
        stream(ONES, 1000, 32'h4, 511);
        stream(ZEROS, 0, 32'h5, 511);
        stream(RANDOM, 800, 32'h3c6ef372, -512);
        stream(RANDOM, 350, 32'ha54ff53a, 187);

        if (words == 0) failures++;
        if (ovl_cycles == 0) failures++;
        failures += data_errors + valid_errors + ovl_errors;
        $display("data_errors = %0d", data_errors);
        $display("valid_errors = %0d", valid_errors);
        $display("ovl_errors = %0d", ovl_errors);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
