// ---------------------------------------------------------------------------
// netlist_port.v: rx_cml outputs on the block's ports alone
// ---------------------------------------------------------------------------

module netlist_port (
    input  INP,
    input  INN,
    inout  VBN,
    input  D,
    input  CLK,
    input  RESET_B,
    output OUT,
    output OUT_N,
    output Q,
    output Q_N
);

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (OUT),
        .Y_N (OUT_N),
        .VBN (VBN)
    );

    sg13g2_dfrbp_1 flop (
        .D       (D),
        .CLK     (CLK),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     (Q_N)
    );

endmodule
