// ---------------------------------------------------------------------------
// netlist_no_receiver.v: kit flip-flop with no rx_cml to judge
// ---------------------------------------------------------------------------

module netlist_no_receiver (
    input  D,
    input  CLK,
    input  RESET_B,
    output Q,
    output Q_N
);

    sg13g2_dfrbp_1 flop (
        .D       (D),
        .CLK     (CLK),
        .RESET_B (RESET_B),
        .Q       (Q),
        .Q_N     (Q_N)
    );

endmodule
