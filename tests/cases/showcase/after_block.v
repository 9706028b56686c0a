module showcase (input clk, input [2:0] a, output x);
    reg [2:0] held;
    always @(posedge clk) begin
        held <= a;
    end
    nachain_maj3m_1 voter (.A(held[0]), .B(held[1]), .C(held[2]), .X(x));
endmodule
