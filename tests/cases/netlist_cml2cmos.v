// ---------------------------------------------------------------------------
// netlist_cml2cmos.v: rx_cml through cml2cmos into a kit flip-flop
// ---------------------------------------------------------------------------

// Stands in for the converter, which has no Liberty view yet
(* blackbox *)
module cml2cmos (
    input  A,
    input  A_N,
    output Y
);
endmodule

module netlist_cml2cmos (
    input  INP,
    input  INN,
    inout  VBN,
    input  CLK,
    input  RESET_B,
    output Q,
    output Q_N
);

    wire y, y_n, level;

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (y),
        .Y_N (y_n),
        .VBN (VBN)
    );

    cml2cmos converter (
        .A   (y),
        .A_N (y_n),
        .Y   (level)
    );

    sg13g2_dfrbp_1 flop (
        .D       (level),
        .CLK     (CLK),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     (Q_N)
    );

endmodule
