`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam int CYCLES = 3000;

    logic        CLK = 1'b0;
    logic        RSTN;
    logic        BS;
    logic [9:0]  GAIN = 10'h2a5;
    logic [21:0] DATA;
    logic        VALID;
    logic        OVL;
    logic [23:0] outputs;
    int unsigned state = 32'h6a09e667;
    int edges, unknown_outputs;

    sinc3 dut (.*);

    assign outputs = {DATA, VALID, OVL};

    always #500 CLK = ~CLK;

    // pseudo-random bits, new on every falling edge
    always @(negedge CLK) begin
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        BS = state[0];
    end

    initial begin
        RSTN = 1'b0;
        BS = 1'b0;

        // release between edges, after four rising edges in reset
        #4300 RSTN = 1'b1;
        @(posedge CLK);

        repeat (2 * CYCLES) begin
            #1;
            edges++;
            foreach (outputs[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
            @(CLK);
        end

        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
