// Deliberately broken source for the synthesis failure test.
module mrf_seq (input logic clk;
endmodule
