// Functional model of nachain_tmrlat_1, three latches voted, transparent while GATE is high.
`timescale 1ns / 1ps

module nachain_tmrlat_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
    output Q;
    input D;
    input GATE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    reg Q;

    always @(D or GATE)
        if (GATE)
            Q = D;
endmodule
