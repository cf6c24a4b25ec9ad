module constant (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__and2_1 gate (.A(a), .B(1'b1), .X(y));
endmodule
