module sky130_fd_sc_hd__clkinv_1(A, Y);
  input A;
  output Y;
endmodule
module sky130_fd_sc_hd__nor4b_1(A, Y, D_N);
  input A;
  input D_N;
  output Y;
endmodule
