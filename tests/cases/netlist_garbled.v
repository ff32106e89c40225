// ---------------------------------------------------------------------------
// netlist_garbled.v: rx_cml instance cut off before its end
// ---------------------------------------------------------------------------

module netlist_garbled (
    input  INP,
    input  INN,
    inout  VBN,
    output OUT,
    output OUT_N
);

    rx_cml receiver (
        .A   (INP),
        .A_N (INN),
        .Y   (OUT
