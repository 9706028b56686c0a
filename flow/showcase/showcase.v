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
    input [3:0] d,
    input [3:0] gate,
    output reg [7:0] vote,
    output reg [3:0] dice_q,
    output reg [3:0] tmr_q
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

    // nachain_dicelat_1 and nachain_tmrlat_1, four of each. D and GATE come
    // from flip-flops, as a register bank's write strobe would, and Q is
    // registered again.
    reg [3:0] latch_d;
    reg [3:0] latch_gate;
    wire [3:0] dicelat_1_q;
    wire [3:0] tmrlat_1_q;

    always @(posedge clk) begin
        latch_d <= d;
        latch_gate <= gate;
        dice_q <= dicelat_1_q;
        tmr_q <= tmrlat_1_q;
    end

    nachain_dicelat_1 dicelat_1_0 (.D(latch_d[0]), .GATE(latch_gate[0]), .Q(dicelat_1_q[0]));
    nachain_dicelat_1 dicelat_1_1 (.D(latch_d[1]), .GATE(latch_gate[1]), .Q(dicelat_1_q[1]));
    nachain_dicelat_1 dicelat_1_2 (.D(latch_d[2]), .GATE(latch_gate[2]), .Q(dicelat_1_q[2]));
    nachain_dicelat_1 dicelat_1_3 (.D(latch_d[3]), .GATE(latch_gate[3]), .Q(dicelat_1_q[3]));
    nachain_tmrlat_1 tmrlat_1_0 (.D(latch_d[0]), .GATE(latch_gate[0]), .Q(tmrlat_1_q[0]));
    nachain_tmrlat_1 tmrlat_1_1 (.D(latch_d[1]), .GATE(latch_gate[1]), .Q(tmrlat_1_q[1]));
    nachain_tmrlat_1 tmrlat_1_2 (.D(latch_d[2]), .GATE(latch_gate[2]), .Q(tmrlat_1_q[2]));
    nachain_tmrlat_1 tmrlat_1_3 (.D(latch_d[3]), .GATE(latch_gate[3]), .Q(tmrlat_1_q[3]));

endmodule
