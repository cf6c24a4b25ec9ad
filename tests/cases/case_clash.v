module clash (a, y);
  input a;
  output y;
  wire Mid, mid;
  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(Mid));
  sky130_fd_sc_hd__inv_1 second (.A(Mid), .Y(mid));
  sky130_fd_sc_hd__inv_1 third (.A(mid), .Y(y));
endmodule
