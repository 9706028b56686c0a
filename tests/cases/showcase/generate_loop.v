module showcase (input [2:0] a, output [1:0] x);
    genvar i;
    generate
        for (i = 0; i < 2; i = i + 1) begin : voters
            nachain_maj3m_1 voter (.A(a[0]), .B(a[1]), .C(a[2]), .X(x[i]));
        end
    endgenerate
endmodule
