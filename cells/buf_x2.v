module buf_x2 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
