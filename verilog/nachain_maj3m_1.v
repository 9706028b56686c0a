// Functional model of nachain_maj3m_1, a three-input majority gate.
`timescale 1ns / 1ps

module nachain_maj3m_1 (X, A, B, C, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    input B;
    input C;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign X = (A & B) | (B & C) | (C & A);
endmodule
