module known (clock, data, reset_n, q);
  input clock, data, reset_n;
  output q;
  wire vdd;
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clock), .D(data), .RESET_B(reset_n), .Q(q), .VPWR(vdd));
endmodule
