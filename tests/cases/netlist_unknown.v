// ---------------------------------------------------------------------------
// netlist_unknown.v: rx_cml Y on a cell of no known directions
// ---------------------------------------------------------------------------

module netlist_unknown (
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

    nokit_buffer output_buffer (
        .A (y),
        .X (OUT)
    );

endmodule
