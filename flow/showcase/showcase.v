// Showcase block: every nachain row cell, placed and routed beside kit cells.
//
// Each nachain cell gets its own section. Its inputs come from kit
// flip-flops and its outputs are registered again, so every pin of the cell
// is routed to a kit cell. The read-back script takes the expected nachain
// instances from this file, so each is written out by name at the top level.

module showcase (
    input clk,
    input [7:0] a,
    input [7:0] b,
    input [7:0] c,
    output reg [7:0] vote
);

    // nachain_maj3m_1, a bitwise vote of three 8-bit copies
    reg [7:0] maj3m_1_a;
    reg [7:0] maj3m_1_b;
    reg [7:0] maj3m_1_c;
    wire [7:0] maj3m_1_x;

    always @(posedge clk) begin
        maj3m_1_a <= a;
        maj3m_1_b <= b;
        maj3m_1_c <= c;
        vote <= maj3m_1_x;
    end

    nachain_maj3m_1 maj3m_1_0 (.A(maj3m_1_a[0]), .B(maj3m_1_b[0]), .C(maj3m_1_c[0]), .X(maj3m_1_x[0]));
    nachain_maj3m_1 maj3m_1_1 (.A(maj3m_1_a[1]), .B(maj3m_1_b[1]), .C(maj3m_1_c[1]), .X(maj3m_1_x[1]));
    nachain_maj3m_1 maj3m_1_2 (.A(maj3m_1_a[2]), .B(maj3m_1_b[2]), .C(maj3m_1_c[2]), .X(maj3m_1_x[2]));
    nachain_maj3m_1 maj3m_1_3 (.A(maj3m_1_a[3]), .B(maj3m_1_b[3]), .C(maj3m_1_c[3]), .X(maj3m_1_x[3]));
    nachain_maj3m_1 maj3m_1_4 (.A(maj3m_1_a[4]), .B(maj3m_1_b[4]), .C(maj3m_1_c[4]), .X(maj3m_1_x[4]));
    nachain_maj3m_1 maj3m_1_5 (.A(maj3m_1_a[5]), .B(maj3m_1_b[5]), .C(maj3m_1_c[5]), .X(maj3m_1_x[5]));
    nachain_maj3m_1 maj3m_1_6 (.A(maj3m_1_a[6]), .B(maj3m_1_b[6]), .C(maj3m_1_c[6]), .X(maj3m_1_x[6]));
    nachain_maj3m_1 maj3m_1_7 (.A(maj3m_1_a[7]), .B(maj3m_1_b[7]), .C(maj3m_1_c[7]), .X(maj3m_1_x[7]));

endmodule
