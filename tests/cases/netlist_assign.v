// ---------------------------------------------------------------------------
// netlist_assign.v: rx_cml Y renamed by an assign onto a kit buffer
// ---------------------------------------------------------------------------

module netlist_assign (
    input  INP,
    input  INN,
    inout  VBN,
    output OUT,
    output OUT_N
);

    wire y, renamed;

    assign renamed = y;

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (y),
        .Y_N (OUT_N),
        .VBN (VBN)
    );

    sg13g2_buf_1 output_buffer (
        .A (renamed),
        .X (OUT)
    );

endmodule
