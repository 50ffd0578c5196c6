// vlnggen reorders ports, so ngspice's d_cosim sees one input and one output vector, MSB first:
// [CLK RST_N SDI LATCH] and [SDO TRIM7 .. TRIM0]
module storb_trim_reg_cosim (
    input  [3:0] in,
    output [8:0] out
);

    storb_trim_reg register (
        .CLK(in[3]),
        .RST_N(in[2]),
        .SDI(in[1]),
        .LATCH(in[0]),
        .SDO(out[8]),
        .TRIM(out[7:0])
    );

endmodule
