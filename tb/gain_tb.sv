`timescale 1ns / 1ps

module gain_tb;

    localparam int LIMIT = 1 << 16;

    logic        CLK = 1'b0;
    logic        RSTN;
    logic [21:0] WORD;
    logic        STROBE;
    logic [9:0]  GAIN;
    logic [21:0] DATA;
    logic        VALID;

    gain dut (.*);

    always #500 CLK = ~CLK;

    // one vector a line: {word, code, gained word}, from meas/gain.py
    logic [53:0] vectors [0:LIMIT-1];
    logic [21:0] word, expected, held;
    logic [9:0]  code;
    int unsigned state = 32'h243f6a88;
    int count, gain_words, gain_failures, data_errors, valid_errors, hold_errors, reset_errors;

    function automatic int unsigned next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    initial begin
        if (!$value$plusargs("vectors=%d", count) || count < 1 || count > LIMIT)
            $fatal(1, "no vector count, or one outside 1..%0d", LIMIT);
        $readmemh("gain_vectors.hex", vectors, 0, count - 1);

        RSTN = 1'b0;
        STROBE = 1'b1;
        WORD = 22'h2aaaaa;
        GAIN = 10'h155;

        // reset holds the outputs at zero whatever the inputs do
        repeat (3) begin
            @(negedge CLK);
            if (DATA !== '0 || VALID !== 1'b0) reset_errors++;
        end
        RSTN = 1'b1;
        STROBE = 1'b0;
        held = '0;

        // each vector is strobed after 0 to 3 idle cycles, so that runs of back-to-back words occur.
        // idle cycles carry random words and codes, which the outputs must ignore.
        for (int i = 0; i < count; i++) begin
            if ($isunknown(vectors[i])) begin
                $display("vector %0d is missing or unreadable", i);
                data_errors++;
            end
            {word, code, expected} = vectors[i];
            repeat (next_random() % 4) begin
                STROBE = 1'b0;
                WORD = next_random();
                GAIN = next_random();
                @(negedge CLK);
                if (VALID !== 1'b0) valid_errors++;
                if (DATA !== held) hold_errors++;
            end

            STROBE = 1'b1;
            WORD = word;
            GAIN = code;
            @(negedge CLK);
            gain_words++;
            if (VALID !== 1'b1) valid_errors++;
            if (DATA !== expected) begin
                if (data_errors < 10)
                    $display("word %0d code %0d: %0d, expected %0d", $signed(word), $signed(code),
                             $signed(DATA), $signed(expected));
                data_errors++;
            end
            held = DATA;
        end

        STROBE = 1'b0;
        repeat (3) begin
            WORD = next_random();
            @(negedge CLK);
            if (VALID !== 1'b0) valid_errors++;
            if (DATA !== held) hold_errors++;
        end

        gain_failures = data_errors + valid_errors + hold_errors + reset_errors;
        if (gain_words == 0) gain_failures++;
        $display("data_errors = %0d", data_errors);
        $display("valid_errors = %0d", valid_errors);
        $display("hold_errors = %0d", hold_errors);
        $display("reset_errors = %0d", reset_errors);
        $display("gain_words = %0d", gain_words);
        $display("gain_failures = %0d", gain_failures);
        $finish;
    end

endmodule
