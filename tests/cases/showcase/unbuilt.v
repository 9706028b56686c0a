module showcase (input [2:0] a, input d, input gate, output x, output q);
    nachain_maj3m_1 voter (.A(a[0]), .B(a[1]), .C(a[2]), .X(x));
    nachain_dicelat_1 latch (.D(d), .GATE(gate), .Q(q));
endmodule
