module showcase (input [2:0] a, output x);
    // nachain_maj3m_1 voter (.A(a[0]), .B(a[1]), .C(a[2]), .X(x));
    assign x = (a[0] & a[1]) | (a[1] & a[2]) | (a[2] & a[0]);
endmodule
