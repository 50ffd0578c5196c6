module storb_trim_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       LATCH,
    output logic       SDO,
    output logic [7:0] TRIM
);

    localparam logic [7:0] RESET_CODE = 8'd128;

    logic [7:0] shift;
    logic       shift_clock;

    // CLK is gated by a latch that is open only while CLK is low, so LATCH can rise or fall in
    // either phase of CLK without cutting a pulse short or making an extra edge. A plain AND with
    // LATCH would give the shift register a rising edge whenever LATCH fell while CLK was high.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(~LATCH), .GCLK(shift_clock));
`else
    logic enable;

    always_latch
        if (!CLK)
            enable = !LATCH;

    assign shift_clock = CLK & enable;
`endif

    // shift in, most significant bit first
    always_ff @(posedge shift_clock or negedge RST_N)
        if (!RST_N)
            shift <= RESET_CODE;
        else
            shift <= {shift[6:0], SDI};

    // half a period later, for the next register of a chain
    always_ff @(negedge shift_clock or negedge RST_N)
        if (!RST_N)
            SDO <= RESET_CODE[7];
        else
            SDO <= shift[7];

    // LATCH is a clock of its own and takes the shift register unsynchronised. The tester keeps both
    // LATCH edges at least 10 ns from a CLK rise, and no CLK rise passes the gate while LATCH is high,
    // so the shift register is steady when LATCH rises.
    always_ff @(posedge LATCH or negedge RST_N)
        if (!RST_N)
            TRIM <= RESET_CODE;
        else
            TRIM <= shift;

endmodule
