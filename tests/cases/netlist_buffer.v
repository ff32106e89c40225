// ---------------------------------------------------------------------------
// netlist_buffer.v: rx_cml Y on a kit buffer, as port buffering left it
// ---------------------------------------------------------------------------

module netlist_buffer (
    input  INP,
    input  INN,
    inout  VBN,
    output OUT,
    output OUT_N
);

    wire y;

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (y),
        .Y_N (OUT_N),
        .VBN (VBN)
    );

    sg13g2_buf_1 output_buffer (
        .A (y),
        .X (OUT)
    );

endmodule
