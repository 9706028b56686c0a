module pair (input [2:0] a, output x);
    nachain_maj3m_1 voter (.A(a[0]), .B(a[1]), .C(a[2]), .X(x));
endmodule

module showcase (input [2:0] a, output x);
    pair inner (.a(a), .x(x));
endmodule
