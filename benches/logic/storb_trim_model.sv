// reference model of the serial protocol, kept apart from the RTL's structure: a rise of CLK
// counts only while LATCH is low, and nothing is known until the first reset
module storb_trim_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       LATCH,
    output logic       SDO,
    output logic [7:0] TRIM
);

    int  code;
    int  held;
    int  last_bit;
    bit  known = 0;

    assign TRIM = known ? 8'(held) : 'x;
    assign SDO = known ? 1'(last_bit) : 'x;

    always @(negedge RST_N) begin
        code = 128;
        held = 128;
        last_bit = 1;
        known = 1;
    end

    always @(posedge CLK)
        if (RST_N === 1'b1 && LATCH === 1'b0)
            code = (2 * code + (SDI === 1'b1 ? 1 : 0)) % 256;

    always @(negedge CLK)
        if (RST_N === 1'b1)
            last_bit = code / 128;

    always @(posedge LATCH)
        if (RST_N === 1'b1)
            held = code;

endmodule
