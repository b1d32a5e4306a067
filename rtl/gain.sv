module gain (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic [21:0] WORD,
    input  logic        STROBE,
    input  logic [9:0]  GAIN,
    output logic [21:0] DATA,
    output logic        VALID
);

    localparam logic signed [23:0] HIGH = 24'sd2097151;
    localparam logic signed [23:0] LOW = -24'sd2097152;

    logic signed [21:0] operand;
    logic signed [9:0]  code;
    logic signed [11:0] factor;
    logic signed [33:0] product;
    logic signed [23:0] rounded;

    // the word is held at zero between strobes, so the multiplier settles once a word instead of
    // following the combs on every edge
    assign operand = STROBE ? WORD : '0;

    // 1 + GAIN/1024 in units of 1/1024, 512 to 1535
    assign code = GAIN;
    assign factor = 12'sd1024 + 12'(code);
    assign product = operand * factor;

    // ties away from zero: a negative product adds one less before the shift floors it
    assign rounded = 24'((product + (product < 0 ? 34'sd511 : 34'sd512)) >>> 10);

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            DATA  <= '0;
            VALID <= 1'b0;
        end else begin
            VALID <= STROBE;
            if (STROBE) begin
                if (rounded > HIGH)
                    DATA <= HIGH[21:0];
                else if (rounded < LOW)
                    DATA <= LOW[21:0];
                else
                    DATA <= rounded[21:0];
            end
        end

endmodule
