// ---------------------------------------------------------------------------
// perivolt_demo.v: demonstrator block of Perivolt row cells
// ---------------------------------------------------------------------------

module perivolt_demo (
    inout  DATA_INP,
    inout  DATA_INN,
    inout  CLOCK_INP,
    inout  CLOCK_INN,
    inout  VT,
    inout  VBN,
    inout  IOUT,
    output DATA_Y,
    output DATA_Y_N,
    output CLOCK_Y,
    output CLOCK_Y_N,
    input  D,
    input  CLK,
    input  RESET_B,
    output Q,
    output Q_N
);

    // --- data channel ------------------------------------------------------

    term_d100 data_term (
        .INP (DATA_INP),
        .INN (DATA_INN),
        .VT  (VT),
        .VBN (VBN)
    );

    rx_cml data_rx (
        .A   (DATA_INP),
        .A_N (DATA_INN),
        .Y   (DATA_Y),
        .Y_N (DATA_Y_N),
        .VBN (VBN)
    );

    // --- clock channel -----------------------------------------------------

    term_d100 clock_term (
        .INP (CLOCK_INP),
        .INN (CLOCK_INN),
        .VT  (VT),
        .VBN (VBN)
    );

    rx_cml clock_rx (
        .A   (CLOCK_INP),
        .A_N (CLOCK_INN),
        .Y   (CLOCK_Y),
        .Y_N (CLOCK_Y_N),
        .VBN (VBN)
    );

    // --- bias --------------------------------------------------------------

    bias_ref bias (
        .VBN  (VBN),
        .IOUT (IOUT)
    );

    // --- kit flip-flop -----------------------------------------------------

    sg13g2_dfrbp_1 data_flop (
        .D       (D),
        .CLK     (CLK),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     (Q_N)
    );

endmodule
