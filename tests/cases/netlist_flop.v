// ---------------------------------------------------------------------------
// netlist_flop.v: rx_cml Y_N on the D pin of a kit flip-flop
// ---------------------------------------------------------------------------

module netlist_flop (
    input  INP,
    input  INN,
    inout  VBN,
    input  CLK,
    input  RESET_B,
    output OUT,
    output Q,
    output Q_N
);

    wire y_n;

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (OUT),
        .Y_N (y_n),
        .VBN (VBN)
    );

    sg13g2_dfrbp_1 flop (
        .D       (y_n),
        .CLK     (CLK),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     (Q_N)
    );

endmodule
