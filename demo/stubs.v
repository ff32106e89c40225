// ---------------------------------------------------------------------------
// stubs.v: synthesis black boxes of the row cells
// ---------------------------------------------------------------------------

(* blackbox *)
module term_d100 (
    inout INP,
    inout INN,
    inout VT,
    inout VBN,
    inout VDD,
    inout VSS
);
endmodule

(* blackbox *)
module bias_ref (
    inout VBN,
    inout IOUT,
    inout VDD,
    inout VSS
);
endmodule

(* blackbox *)
module rx_cml (
    input  A,
    input  A_N,
    output Y,
    output Y_N,
    inout  VBN,
    inout  VDD,
    inout  VSS
);
endmodule
