// ----------------------------------------------------------------------------
// gates.v : true logic of the case cells
// ----------------------------------------------------------------------------

module case_inv (input A, output Y);
  assign Y = ~A;
endmodule

module case_buf (input A, output X);
  assign X = A;
endmodule

module case_and2 (input A, input B, output X);
  assign X = A & B;
endmodule

module case_or2 (input A, input B, output X);
  assign X = A | B;
endmodule

module case_latch (input D, input G, output Q);
  case_dlatch latch0 (Q, D, G);
endmodule
