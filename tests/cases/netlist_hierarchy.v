// ---------------------------------------------------------------------------
// netlist_hierarchy.v: rx_cml Y leaves its module onto a kit buffer
// ---------------------------------------------------------------------------

module channel (
    input  INP,
    input  INN,
    inout  VBN,
    output Y,
    output Y_N
);

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (Y),
        .Y_N (Y_N),
        .VBN (VBN)
    );

endmodule

module netlist_hierarchy (
    input  INP,
    input  INN,
    inout  VBN,
    output OUT,
    output OUT_N
);

    wire y;

    channel data (
        .INP (INP),
        .INN (INN),
        .VBN (VBN),
        .Y   (y),
        .Y_N (OUT_N)
    );

    sg13g2_buf_1 output_buffer (
        .A (y),
        .X (OUT)
    );

endmodule
