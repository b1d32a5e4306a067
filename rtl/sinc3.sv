// words 1 and 2 after reset are the filter's fill (bits before reset read as 0) and are not flagged
module sinc3 #(
    parameter int RUN_LIMIT = 64
) (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        BS,
    input  logic [9:0]  GAIN,
    output logic [21:0] DATA,
    output logic        VALID,
    output logic        OVL
);

    localparam int RATIO = 125;
    localparam int RUN_WIDTH = $clog2(RUN_LIMIT + 2);

    // 22 bits from hogenauer's 1 + 3 log2(125) = 21.9 for a +-1 input, as the words span +-1953125 < 2^21.
    // the integrators wrap freely because the combs difference modulo 2^22.
    logic signed [21:0] integ1, integ2, integ3;
    logic signed [21:0] delay1, delay2, delay3;
    logic signed [21:0] comb1, comb2, comb3;
    logic        [6:0]  count;
    logic               strobe;
    logic               last;
    logic [RUN_WIDTH-1:0] run, run_next;

    // integrators
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + (BS ? 22'sd1 : -22'sd1);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end

    // decimation
    // the count starts at 127, not 124, because a bit takes three edges to reach the combs.
    // word k then ends exactly on bit 125k after reset.
    assign strobe = (count == 7'd0);

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN)
            count <= 7'(RATIO + 2);
        else if (strobe)
            count <= 7'(RATIO - 1);
        else
            count <= count - 7'd1;

    // combs
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (strobe) begin
            delay1 <= integ3;
            delay2 <= comb1;
            delay3 <= comb2;
        end

    // sensitivity trim, registered into DATA on the strobe
    gain stage (
        .CLK,
        .RSTN,
        .WORD(comb3),
        .STROBE(strobe),
        .GAIN,
        .DATA,
        .VALID
    );

    // run length of identical bits, held at RUN_LIMIT + 1
    always_comb
        if (BS != last)
            run_next = RUN_WIDTH'(1);
        else if (run > RUN_WIDTH'(RUN_LIMIT))
            run_next = run;
        else
            run_next = run + 1'b1;

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            last <= 1'b0;
            run  <= '0;
            OVL  <= 1'b0;
        end else begin
            last <= BS;
            run  <= run_next;
            OVL  <= run_next > RUN_WIDTH'(RUN_LIMIT);
        end

endmodule
