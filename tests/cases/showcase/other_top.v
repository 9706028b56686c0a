module voters (input [2:0] a, output x);
    assign x = a[0];
endmodule
