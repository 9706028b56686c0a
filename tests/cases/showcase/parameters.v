module showcase (input [2:0] a, output x);
    nachain_maj3m_1 #(.DELAY(1)) voter (.A(a[0]), .B(a[1]), .C(a[2]), .X(x));
endmodule
