// ---------------------------------------------------------------------------
// verilog_rx_cml_bench.v: every input pair on the rx_cml model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module bench;

    // 0, 1, X and Z, lowest bit first
    reg  [3:0] values = 4'bzx10;
    reg        A, A_N, VBN;
    wire       Y, Y_N;
    integer    first, second;

    rx_cml dut (
        .A   (A),
        .A_N (A_N),
        .Y   (Y),
        .Y_N (Y_N),
        .VBN (VBN)
    );

    initial begin
        VBN = 1'bz;
        for (first = 0; first < 4; first = first + 1) begin
            for (second = 0; second < 4; second = second + 1) begin
                A   = values[first];
                A_N = values[second];
                #1 $display("vector %b %b %b %b", A, A_N, Y, Y_N);
            end
        end
        $finish;
    end

endmodule
