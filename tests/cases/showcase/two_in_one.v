module showcase (input [2:0] a, output [1:0] x);
    nachain_maj3m_1 first (.A(a[0]), .B(a[1]), .C(a[2]), .X(x[0])),
                    second (.A(a[0]), .B(a[1]), .C(a[2]), .X(x[1]));
endmodule
